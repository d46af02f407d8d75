# ============================================================================
# text.tcl    error exit and whole-file text I/O for the flow scripts
# ============================================================================
# The sourcing script sets ::tool to its own name first.

proc fail {message} {
    puts stderr "$::tool: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path r} handle]} { fail "cannot read $path" }
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    if {[catch {open $path w} handle]} { fail "cannot write $path" }
    puts -nonewline $handle $text
    close $handle
}
