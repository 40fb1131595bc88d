# Layout runner

set script $env(JMS_SCRIPT)
if {[tech name] ne "ihp-sg13g2"} {
    puts stderr "error: $script: Magic has not loaded the ihp-sg13g2 technology from rcfile [expr {[info exists env(JMS_MAGICRC)] ? $env(JMS_MAGICRC) : "(not named)"}]"
    exit 3
}
if {![file readable $script]} {
    puts stderr "error: cannot read layout script $script"
    exit 2
}
if {[catch {source $script} message]} {
    puts stderr "error: $script: $message\n$::errorInfo"
    exit 1
}
exit 0
