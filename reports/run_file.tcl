# Sourced by the report generators: the whole text of a file that a
# finished run left, or an error naming the run to make first.
proc run_file {report filename producer} {
    if {![file readable $filename]} {
        error "$report report: $filename is missing; run $producer first"
    }
    set channel [open $filename r]
    set text [read $channel]
    close $channel
    return [string trimright $text]
}
