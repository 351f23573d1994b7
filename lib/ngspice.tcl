package provide rajex::ngspice 0.1

namespace eval rajex::ngspice {
    namespace export run
}

# Runs one deck in batch mode in its own folder and returns a dict of the
# "name = number" lines it printed. Every name in $expect must appear, or the
# run counts as failed.
proc rajex::ngspice::run {folder deck {expect {}} {spiceinit ""}} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    file mkdir $folder
    set path [file join $folder deck.sp]
    set out [open $path w]
    puts -nonewline $out $deck
    close $out

    # One thread a run
    set init "set num_threads=1\n"
    if {$spiceinit ne ""} {
        set in [open $spiceinit]
        set init "[read $in]\n$init"
        close $in
    }
    set out [open [file join $folder .spiceinit] w]
    puts -nonewline $out $init
    close $out

    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b deck.sp 2>@1} text]
    cd $here
    set out [open [file join $folder ngspice.log] w]
    puts -nonewline $out $text
    close $out
    if {$failed && ![string match "*Simulation executed*" $text]} {
        error "ngspice failed in $folder: [first_error $text]"
    }
    foreach pattern {{*rror:*} {*could not find*} {*singular matrix*} {*Timestep too small*}} {
        if {[string match -nocase $pattern $text]} {
            error "ngspice failed in $folder: [first_error $text]"
        }
    }
    set values [parse $text]
    foreach name $expect {
        if {![dict exists $values $name]} {
            error "ngspice run in $folder printed no value for '$name'"
        }
    }
    return $values
}

proc rajex::ngspice::first_error {text} {
    foreach line [split $text \n] {
        if {[regexp -nocase {error|could not|singular|too small} $line]} {
            return [string trim $line]
        }
    }
    return "exit status non-zero"
}

# "name = number" lines; a name printed twice keeps its last value
proc rajex::ngspice::parse {text} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.()\[\]-]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$} $line -> name number]} {
            dict set values $name $number
        }
    }
    return $values
}
