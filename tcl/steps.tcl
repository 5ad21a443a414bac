# magic does not stop on a failed command, so every step is checked and a
# failure removes the files that the environment variables in ::outputs name
# and leaves magic with exit status 1
proc fail {message} {
    puts stderr "$::script: $message"
    foreach name $::outputs {
        if {[info exists ::env($name)] && $::env($name) ne ""} {
            file delete -force $::env($name)
        }
    }
    exit 1
}

proc require_file {path step} {
    if {![file isfile $path] || [file size $path] == 0} {
        fail "$step wrote no $path"
    }
}

# file text
proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}
