# The whole text of a file that a measurement reads. A missing or unreadable one fails with what it
# should have been, as in "no log at PATH".

namespace eval files {}

proc files::text {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "no $what at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}
