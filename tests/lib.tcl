# Test helpers

namespace eval check {
    variable passed 0
    variable failed 0
    variable misses {}
}

# report one named result
proc check::result {name ok {detail ""}} {
    variable passed
    variable failed
    if {$ok} {
        incr passed
        puts "  ok    $name"
    } else {
        incr failed
        puts "  FAIL  $name $detail"
    }
}

# compare a number with tolerance
proc check::near {name got want tol} {
    if {![string is double -strict $got]} {
        result $name 0 "(got '$got', not a number)"
        return
    }
    result $name [expr {abs($got - $want) <= $tol}] "(got $got, want $want +- $tol)"
}

# expect a script to raise an error
proc check::fails {name script} {
    set code [catch {uplevel 1 $script} message]
    result $name [expr {$code == 1}] "(no error raised)"
}

# record a known miss that does not fail the run
proc check::miss {name reason} {
    variable misses
    lappend misses "$name: $reason"
    puts "  miss  $name ($reason)"
}

# print the closing line
proc check::summary {} {
    variable passed
    variable failed
    variable misses
    if {[llength $misses]} {
        puts "known misses:"
        foreach line $misses { puts "  $line" }
    }
    puts "$passed passed, $failed failed"
    return $failed
}
