# Edits one device line of a merged extraction in a fault's copy of the
# project: exactly one line must match, else the fault's build fails.
proc edit_extraction {path pattern substitution what} {
    set file [open $path]
    set lines [split [read $file] \n]
    close $file

    set found 0
    set edited {}
    foreach line $lines {
        if {[regsub $pattern $line $substitution line]} {
            incr found
        }
        lappend edited $line
    }
    if {$found != 1} {
        puts stderr "$path: expected one $what, found $found"
        exit 1
    }

    set file [open $path w]
    puts -nonewline $file [join $edited \n]
    close $file
}
