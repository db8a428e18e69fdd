# width and length limits of every device, in um
namespace eval limits {
    # device rule under areaid.standardc: least finger, and a total of at least this many
    # least fingers
    variable RULE_FINGER {n 0.36 p 0.42}
    variable RULE_TOTAL_FINGERS 2

    # Magic extracts an nfet finger narrower than this as sky130_fd_pr__special_nfet_01v8, a
    # different device, so no narrower nfet finger is drawn even though the rule allows it
    variable NFET_DRAWN_FINGER 0.42

    # widest finger the template's rows hold
    variable ROW_FINGER {n 0.65 p 0.60}

    # fingers a device is drawn in, all of one width
    variable FINGERS 2

    variable L_MIN 0.15
    variable L_MAX 0.50
}
