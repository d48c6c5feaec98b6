# ----------------------------------------------------------------------
# text.tcl  Reads a whole file or fails naming it
# ----------------------------------------------------------------------

namespace eval text {}

# read: a file's text, or an error naming the file
proc text::read {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    return $text
}
