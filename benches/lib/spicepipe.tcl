# ngspice pipe driver

namespace eval spicepipe {
    variable marker "@@spicepipe-ready@@"
}

# start one interactive ngspice on a deck
proc spicepipe::start {deck} {
    if {![file readable $deck]} {
        error "spicepipe: deck $deck is missing"
    }
    set chan [open "|ngspice -p 2>@1" r+]
    fconfigure $chan -buffering line -translation lf
    set lines [spicepipe::send $chan "source [file normalize $deck]"]
    foreach line $lines {
        if {[regexp -nocase {error|could not find|unknown subckt} $line]} {
            spicepipe::stop $chan
            error "spicepipe: deck $deck does not load: $line"
        }
    }
    return $chan
}

# send one command and collect its output up to the marker
proc spicepipe::send {chan command} {
    variable marker
    puts $chan $command
    puts $chan "echo $marker"
    set out {}
    while {1} {
        if {[gets $chan line] < 0} {
            error "spicepipe: ngspice ended during '$command'\n[join [lrange $out end-20 end] \n]"
        }
        if {$line eq $marker} {
            return $out
        }
        if {[regexp {^ngspice \d+ -> } $line]} {
            continue
        }
        lappend out $line
    }
}

# run a command that must not report an error
proc spicepipe::run {chan command} {
    return [spicepipe::check $command [spicepipe::send $chan $command]]
}

# refuse output that reports an error
# A failed gmin or source stepping counts only when no later method completed,
# since ngspice then tries the next one. The last is a transient from zero
# supplies, whose end point serves as the operating point.
proc spicepipe::check {command out} {
    set stepping_failed {}
    foreach line $out {
        if {[regexp -nocase {stepping failed} $line]} {
            set stepping_failed $line
        } elseif {[regexp -nocase {stepping completed|transient op finished successfully} $line]} {
            set stepping_failed {}
        } elseif {[regexp -nocase {^\s*(error|fatal)|timestep too small|singular matrix|failed} $line]} {
            error "spicepipe: '$command' failed: $line"
        }
    }
    if {$stepping_failed ne {}} {
        error "spicepipe: '$command' failed: $stepping_failed"
    }
    return $out
}

# measure one figure; a failed measure is an error, never an old value
proc spicepipe::measure {chan name spec} {
    spicepipe::send $chan "unlet $name"
    set out [spicepipe::send $chan "meas tran $name $spec"]
    foreach line $out {
        if {[regexp -nocase {failed|error|out of interval} $line]} {
            error "spicepipe: measure $name failed: $line"
        }
    }
    return [spicepipe::value $chan $name]
}

# read a scalar vector
proc spicepipe::value {chan expression} {
    set out [spicepipe::send $chan "print $expression"]
    foreach line $out {
        if {[regexp {^\S+\s+=\s+(\S+)\s*$} $line -> number] && [string is double -strict $number]} {
            return $number
        }
    }
    error "spicepipe: no value for $expression: [join $out { | }]"
}

proc spicepipe::stop {chan} {
    catch {puts $chan quit}
    catch {close $chan}
}
