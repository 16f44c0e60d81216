# Every figure that a deck or its post script printed in one run folder, as name = number
# lines read the way signoff reads them: the last value counts, and ngspice's stack size is no figure.
proc run_figures {path} {
    set figures [dict create]
    foreach log {post.log run.log command.log} {
        set file [file join $path $log]
        if {![file readable $file]} continue
        set channel [open $file r]
        set text [read $channel]
        close $channel
        foreach line [split $text \n] {
            if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(.*)$} $line -> name value rest]
                && [string is double -strict $value] && [string trim $rest] ne "bytes."} {
                dict set figures [string tolower $name] $value
            }
        }
    }
    return $figures
}
