# one ngspice -p session a handle: lines in, everything ngspice printed up to an end marker out

namespace eval ngpipe {
    variable S
    variable next 0
}

# the gmin of a deck's `.option gmin=` line: the project's floor in tech/spice_options.spice
proc ngpipe::floor {file} {
    if {![file readable $file]} {error "cannot read $file"}
    set f [open $file]; set text [read $f]; close $f
    if {![regexp -line {^\.options?\s+gmin=(\S+)\s*$} $text -> g]} {error "$file: no `.option gmin=...` line"}
    return $g
}

# ngspice in dir, one thread, everything it prints logged to dir/log
proc ngpipe::start {dir {log session.log}} {
    variable S
    variable next
    global env
    set env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $dir
    set rc [catch {open |[list ngspice -p 2>@1] r+} ch]
    cd $here
    if {$rc} {error "cannot start ngspice: $ch"}
    fconfigure $ch -buffering line -translation lf
    set h ng[incr next]
    set S($h,ch) $ch
    set S($h,log) [open [file join $dir $log] w]
    set S($h,k) 0
    return $h
}

# everything printed for lines, up to the end marker; more than max lines, or a question
# ngspice asks (it would wait for an answer), is an error
proc ngpipe::run {h lines {max 20000}} {
    variable S
    if {![info exists S($h,ch)]} {error "no ngspice session $h"}
    set marker "@@done [incr S($h,k)]@@"
    foreach l $lines {puts $S($h,ch) $l}
    puts $S($h,ch) "echo $marker"
    flush $S($h,ch)
    set text {}
    set n 0
    while 1 {
        if {[gets $S($h,ch) line] < 0} {
            puts $S($h,log) $text
            flush $S($h,log)
            error "ngspice ended before $marker"
        }
        puts $S($h,log) $line
        if {[string trim $line] eq $marker} break
        if {[regexp {y/n \?\s*$} $line]} {
            flush $S($h,log)
            error "ngspice asks '[string trim $line]'"
        }
        append text $line \n
        if {[incr n] > $max} {error "no $marker within $max lines"}
    }
    flush $S($h,log)
    return $text
}

# the number of runs so far, and a line of the caller's in the log
proc ngpipe::count {h} { variable S; return $S($h,k) }
proc ngpipe::note {h text} {
    variable S
    if {[info exists S($h,log)]} {puts $S($h,log) "@@ $text"; flush $S($h,log)}
}

proc ngpipe::stop {h} {
    variable S
    if {[info exists S($h,ch)]} {
        catch {puts $S($h,ch) quit; flush $S($h,ch)}
        catch {close $S($h,ch)}
        unset S($h,ch)
    }
    if {[info exists S($h,log)]} {
        catch {close $S($h,log)}
        unset S($h,log)
    }
}
