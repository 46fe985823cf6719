#!/usr/bin/env tclsh
# Short and long whole-loop records

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set out_dir build/compare
file mkdir $out_dir

# each case: the short deck, the edit that lengthens it, and the long post
# Tone windows hold one tone period and ripple windows two ripple periods after 50 us. The long idle
# record averages 100 us from 50 us on, and the long loop window holds 100 us.
set cases {
    tone {
        deck benches/tone.sp
        edits {{tran 2n 125u 0 2n} {tran 2n 225u 0 2n} build/stimulus/tone.inc build/compare/tone_long.inc}
        post {tclsh scripts/tone_post.tcl 25e-6 225e-6}
    }
    psrr {
        deck benches/psrr.sp
        edits {benches/ripple.inc build/compare/ripple_long.inc}
        post {tclsh scripts/ripple_post.tcl 50e-6 250e-6}
    }
    idle {
        deck benches/idle.sp
        edits {{tran 2n 50u 0 2n} {tran 2n 150u 0 2n} {from=25u to=50u} {from=50u to=150u} {rise=5 from=25u} {rise=10 from=25u}}
        post {}
    }
    loop {
        deck benches/loop.sp
        edits {{tran 2n 75u 0 2n} {tran 2n 150u 0 2n}}
        post {tclsh scripts/loop_post.tcl 25e-6 125e-6}
    }
}
# usage: compare.tcl ?-runs bench:corner,...? ?corner ...?
set corners {tt ss_hot}
set parallel 4
set chosen {}
if {[lindex $argv 0] eq "-runs"} {
    set chosen [split [lindex $argv 1] ,]
    set argv [lrange $argv 2 end]
}
if {[llength $argv] > 0} {
    set corners $argv
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# write the long stimulus and ripple include
puts "compare: writing long stimuli"
exec tclsh scripts/stream.tcl tone 5e3 0.652 90 > $out_dir/tone_long.inc
set ripple [read_text benches/ripple.inc]
if {[string first {tran 2n 150u 0 2n} $ripple] < 0} {
    error "compare: benches/ripple.inc has no 150 us tran line"
}
write_text $out_dir/ripple_long.inc [string map {{tran 2n 150u 0 2n} {tran 2n 250u 0 2n}} $ripple]

# write the long decks and a configuration that adds them to the project's
set config "include = \"signoff/celda.toml\"\n"
dict for {name case} $cases {
    set text [read_text [dict get $case deck]]
    foreach {from to} [dict get $case edits] {
        if {[string first $from $text] < 0} {
            error "compare: [dict get $case deck] has no '$from'"
        }
        set text [string map [list $from $to] $text]
    }
    write_text $out_dir/${name}_long.sp $text
    append config "\n\[\[bench\]\]\nname = \"${name}_long\"\ndeck = \"$out_dir/${name}_long.sp\"\n"
    if {[dict get $case post] ne ""} {
        append config "post = \"[dict get $case post]\"\n"
    }
    append config "minutes = 90\n"
}
write_text $out_dir/compare.toml $config

# list the runs, long ones first
set runs {}
foreach suffix {_long ""} {
    foreach corner $corners {
        foreach name [dict keys $cases] {
            if {[llength $chosen] == 0 || "$name$suffix:$corner" in $chosen} {
                lappend runs [list $name$suffix $corner]
            }
        }
    }
}

# run them a few at a time
proc running {jobs} {
    set alive {}
    foreach job $jobs {
        if {![catch {exec kill -0 $job}]} {
            lappend alive $job
        }
    }
    return $alive
}
set jobs {}
foreach run $runs {
    lassign $run bench corner
    while {[llength [set jobs [running $jobs]]] >= $parallel} {
        after 5000
    }
    puts "compare: $bench at $corner"
    lappend jobs [exec signoff sim $out_dir/compare.toml $bench --corner $corner --samples 0 --out $out_dir/$bench.$corner >& $out_dir/$bench.$corner.log &]
}
while {[llength [set jobs [running $jobs]]] > 0} {
    after 5000
}

# print the figures of each run
set failed 0
foreach run $runs {
    lassign $run bench corner
    set log $out_dir/$bench.$corner.log
    set text [read_text $log]
    if {![regexp -line "^$bench $corner: (.*)\$" $text -> figures]} {
        puts "compare: $bench at $corner gave no figures, see $log"
        set failed 1
        continue
    }
    puts [format "%-10s %-7s %s" $bench $corner $figures]
}
exit $failed
