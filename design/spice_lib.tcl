# ----------------------------------------------------------------------------
# spice_lib.tcl     ngspice run folders for the design studies
# ----------------------------------------------------------------------------

namespace eval spice {
    variable spiceinit ""
}

# Sets the PDK for ngspice and returns the kit's .spiceinit.
proc spice::setup {} {
    global env
    variable spiceinit
    set env(PDK) ihp-sg13g2
    if {![info exists env(PDK_ROOT)]} {
        set env(PDK_ROOT) /opt/pdk
    }
    set env(OMP_NUM_THREADS) 1
    set spiceinit [file join $env(PDK_ROOT) $env(PDK) libs.tech ngspice .spiceinit]
    if {![file isfile $spiceinit]} {
        error "no ngspice set-up of the kit at $spiceinit"
    }
    return $spiceinit
}

# Puts a copy of the kit's .spiceinit in dir, held to one thread.
proc spice::install {dir} {
    variable spiceinit
    if {$spiceinit eq ""} {
        error "spice::setup has not been called"
    }
    set target [file join $dir .spiceinit]
    file copy -force $spiceinit $target
    set channel [open $target a]
    puts $channel "set num_threads=1"
    close $channel
}

# Runs the deck text as name.sp in a fresh folder dir, beside a copy of the
# kit's .spiceinit, and fails unless every file in files was written.
proc spice::run {dir name text files} {
    file delete -force $dir
    file mkdir $dir
    install $dir
    set channel [open [file join $dir $name.sp] w]
    puts -nonewline $channel $text
    close $channel

    set previous [pwd]
    cd $dir
    set failed [catch {exec ngspice -b $name.sp >& ngspice.log}]
    cd $previous
    foreach file $files {
        if {![file exists [file join $dir $file]]} {
            set failed 1
        }
    }
    if {$failed} {
        error "$name: ngspice failed, see [file join $dir ngspice.log]"
    }
    return $dir
}

# Runs ngspice on the deck in dir and returns the path of ngspice.log. The
# kit's rppd model prints a debug line on every Newton step outside its
# vmax, over a million lines at some operating points, so those lines are
# counted and left out of the log. Any line that starts with "error" fails
# the run, because ngspice exits cleanly after some of its errors.
proc spice::batch {dir deck} {
    set log    [file join $dir ngspice.log]
    set errors [file join $dir ngspice.err]
    set previous [pwd]
    cd $dir
    set failed [catch {
        set pipe [open |[list ngspice -b $deck 2> ngspice.err] r]
        set output [open ngspice.log w]
        set dropped 0
        while {[gets $pipe line] >= 0} {
            if {[string match "OSDI(debug)*" $line]} {
                incr dropped
            } else {
                puts $output $line
            }
        }
        puts $output "* $dropped OSDI debug lines left out"
        close $output
        close $pipe
    } message]
    cd $previous

    set lines {}
    foreach file [list $log $errors] {
        if {[file isfile $file]} {
            set channel [open $file]
            lappend lines {*}[split [read $channel] \n]
            close $channel
        }
    }
    foreach line $lines {
        if {[string match -nocase error* [string trim $line]]} {
            error "ngspice says [string trim $line] (see $log)"
        }
    }
    if {$failed} {
        error "ngspice failed: [lindex [split $message \n] 0] (see $log)"
    }
    return $log
}
