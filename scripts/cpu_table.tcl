# KADRIX CPU table of a sign-off run
if {[llength $argv] < 1} {
    puts stderr "usage: tclsh scripts/cpu_table.tcl SPEC_FOLDER ..."
    exit 2
}

# Read a whole file, or fail naming what is missing
proc read_whole {path what} {
    if {![file readable $path]} {
        error "no $what at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Read one cpu file: user plus system seconds
proc cpu_seconds {path} {
    set text [read_whole $path "CPU time"]
    if {![regexp -line {^cpu_seconds ([0-9]+\.[0-9]+) ([0-9]+\.[0-9]+)$} $text -> user system]} {
        error "no cpu_seconds line in $path"
    }
    return [expr {$user + $system}]
}

# Add up ngspice's analysis times in the log of a deck that signoff runs
# Each deck prints "rusage time" before every reset and at its end, because a
# reset starts the count again. Parsing and loading are left out.
proc analysis_seconds {path} {
    set text [read_whole $path log]
    set total 0.0
    set found 0
    foreach line [split $text "\n"] {
        if {![string match "Total analysis time*" $line]} {
            continue
        }
        if {![regexp {^Total analysis time \(seconds\) = ([0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?)\s*$} $line -> seconds]} {
            error "unparsed analysis time line in $path: $line"
        }
        set total [expr {$total + $seconds}]
        incr found
    }
    if {$found == 0} {
        error "no analysis time in $path"
    }
    return $total
}

# Order corners as the configuration does, others after them
proc corner_order {a b} {
    set rank {tt 0 ss 1 ff 2}
    set ra [expr {[dict exists $rank $a] ? [dict get $rank $a] : 3}]
    set rb [expr {[dict exists $rank $b] ? [dict get $rank $b] : 3}]
    if {$ra != $rb} {
        return [expr {$ra - $rb}]
    }
    return [string compare $a $b]
}

# List the files of one run folder and of the folders below it
proc file_list {folder pattern} {
    set found [glob -nocomplain -type f -directory $folder $pattern]
    foreach below [glob -nocomplain -type d -directory $folder *] {
        lappend found {*}[file_list $below $pattern]
    }
    return [lsort $found]
}

# Sum each bench's decks at each corner
set minutes [dict create]
set corners {}
foreach spec $argv {
    if {![file isdirectory $spec]} {
        puts stderr "no run folder at $spec"
        exit 1
    }
    foreach bench_dir [lsort [glob -nocomplain -type d -directory $spec *]] {
        set bench [file tail $bench_dir]
        foreach corner_dir [lsort [glob -nocomplain -type d -directory $bench_dir *]] {
            # Add each mismatch sample to its corner
            set corner [file tail $corner_dir]
            regexp {^(.+)_sample_[0-9]+$} $corner -> corner
            set decks [file_list $corner_dir *.sp]
            if {[llength $decks] == 0} {
                continue
            }
            # Add every deck's time, and a CPU file left by an earlier run of a
            # deck that was written again (NAME_short.cpu)
            set total 0.0
            set counted {}
            foreach deck $decks {
                if {[file tail $deck] eq "run.sp"} {
                    set reader [list analysis_seconds [file join [file dirname $deck] run.log]]
                } else {
                    set reader [list cpu_seconds [file rootname $deck].cpu]
                    lappend counted [file rootname $deck].cpu
                }
                if {[catch $reader seconds]} {
                    puts stderr $seconds
                    exit 1
                }
                set total [expr {$total + $seconds}]
            }
            foreach cpu_file [file_list $corner_dir *.cpu] {
                if {$cpu_file in $counted} {
                    continue
                }
                if {[catch {cpu_seconds $cpu_file} seconds]} {
                    puts stderr $seconds
                    exit 1
                }
                set total [expr {$total + $seconds}]
            }
            set before [expr {[dict exists $minutes $bench $corner] ? [dict get $minutes $bench $corner] : 0.0}]
            dict set minutes $bench $corner [expr {$before + $total / 60.0}]
            if {$corner ni $corners} {
                lappend corners $corner
            }
        }
    }
}
if {[dict size $minutes] == 0} {
    puts stderr "no timed deck under $argv"
    exit 1
}

# Print one row a bench, in CPU minutes
set corners [lsort -command corner_order $corners]
puts "| Bench | [join $corners { | }] | all |"
puts "|---[string repeat {|---} [llength $corners]]|---|"
set grand 0.0
foreach bench [lsort [dict keys $minutes]] {
    set row {}
    set sum 0.0
    foreach corner $corners {
        if {[dict exists $minutes $bench $corner]} {
            set value [dict get $minutes $bench $corner]
            lappend row [format %.1f $value]
            set sum [expr {$sum + $value}]
        } else {
            lappend row -
        }
    }
    set grand [expr {$grand + $sum}]
    puts "| $bench | [join $row { | }] | [format %.1f $sum] |"
}
puts [format "timed CPU minutes = %.1f" $grand]
