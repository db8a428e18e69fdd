# deliberate test bug: a layout script that stops with a Tcl error before it saves the cell
error "stops here"
