# Trip-point searches

namespace eval search {}

# one decision of the caller's caller, which must be 0 or 1
proc search::ask {decide x} {
    set decision [uplevel 2 [list {*}$decide $x]]
    if {$decision ni {0 1}} {
        error "search: decision '$decision' is not 0 or 1"
    }
    return $decision
}

# bisect a monotonic decision between lo and hi down to resolution
# The decision at lo and at hi must differ, else the trip point is out of range.
proc search::trip {decide lo hi resolution {limit 40}} {
    if {!($hi > $lo) || !($resolution > 0)} {
        error "search: bad window $lo .. $hi or resolution $resolution"
    }
    set at_lo [search::ask $decide $lo]
    set at_hi [search::ask $decide $hi]
    if {$at_lo == $at_hi} {
        error "search: no trip point between $lo and $hi (both decide $at_lo)"
    }
    set count 0
    while {$hi - $lo > $resolution} {
        if {[incr count] > $limit} {
            error "search: no convergence after $limit trials"
        }
        set middle [expr {($lo + $hi) / 2.0}]
        if {[search::ask $decide $middle] == $at_lo} {
            set lo $middle
        } else {
            set hi $middle
        }
    }
    return [expr {($lo + $hi) / 2.0}]
}

# step a window out from a guess until a rising decision differs at its ends
# Once both ends agree, the side of the trip point is known, so only the end
# that moves needs a new decision, and the step doubles each time.
proc search::step_out {decide guess width maximum} {
    if {!($width > 0)} {
        error "search: bad width $width"
    }
    set lo [expr {$guess - $width}]
    set hi [expr {$guess + $width}]
    set at_lo [search::ask $decide $lo]
    set at_hi [search::ask $decide $hi]
    set step [expr {2.0 * $width}]
    while {$at_lo == $at_hi} {
        if {$at_lo} {
            set hi $lo
            set lo [expr {$lo - $step}]
            set at_lo [search::ask $decide $lo]
        } else {
            set lo $hi
            set hi [expr {$hi + $step}]
            set at_hi [search::ask $decide $hi]
        }
        if {max($guess - $lo, $hi - $guess) > $maximum} {
            error "search: no trip point within $maximum of $guess"
        }
        set step [expr {$step * 2.0}]
    }
    if {$at_lo > $at_hi} {
        error "search: the decision falls from $lo to $hi, it must rise"
    }
    return [list $lo $hi]
}

# the value of largest magnitude, sign kept
proc search::worst {values} {
    if {[llength $values] == 0} {
        error "search: no values to pick from"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {![string is double -strict $value]} {
            error "search: '$value' is not a number"
        }
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}
