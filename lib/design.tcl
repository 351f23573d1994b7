package provide rajex::design 0.1

namespace eval rajex::design {
    namespace export read write require
}

# A design file is a Tcl script of plain "set name value" lines. It is read in
# a safe interpreter, so a garbled or hostile file cannot run commands here.
proc rajex::design::read {path} {
    if {![file readable $path]} {
        error "design file $path is missing"
    }
    set in [open $path]
    set text [::read $in]
    close $in
    set sandbox [interp create -safe]
    foreach command [$sandbox eval {info commands}] {
        if {$command ni {set}} {
            $sandbox hide $command
        }
    }
    set builtin [$sandbox invokehidden info vars]
    if {[catch {$sandbox eval $text} message]} {
        interp delete $sandbox
        error "design file $path is garbled: [lindex [split $message \n] 0]"
    }
    set design [dict create]
    foreach name [$sandbox invokehidden info vars] {
        if {$name in $builtin || [$sandbox invokehidden array exists $name]} {
            continue
        }
        dict set design $name [$sandbox eval [list set $name]]
    }
    interp delete $sandbox
    return $design
}

# Fails unless every key is present
proc rajex::design::require {design path keys} {
    foreach key $keys {
        if {![dict exists $design {*}$key]} {
            error "design file $path is garbled: no [join $key .]"
        }
    }
}

# Writes through a temporary file, so a failed write leaves no partial file
proc rajex::design::write {path header pairs} {
    if {[file isdirectory $path]} {
        error "cannot write $path: it is a folder"
    }
    file mkdir [file dirname $path]
    set temporary $path.tmp[pid]
    set out [open $temporary w]
    foreach line $header {
        puts $out "# $line"
    }
    foreach {name value} $pairs {
        puts $out [list set $name $value]
    }
    close $out
    if {[catch {file rename -force $temporary $path} message]} {
        file delete -force $temporary
        error "cannot write $path: $message"
    }
}
