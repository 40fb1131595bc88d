# ngspice job runner

namespace eval run {
    variable active 0
    variable queue {}
    variable results
    variable started
}

# number of cores, or the JMS_JOBS override
proc run::cores {} {
    global env
    if {[info exists env(JMS_JOBS)] && [string is integer -strict $env(JMS_JOBS)] && $env(JMS_JOBS) > 0} {
        return $env(JMS_JOBS)
    }
    # nproc answers OMP_NUM_THREADS when it is set, so ask without it
    if {![catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} count] && [string is integer -strict $count]} {
        return $count
    }
    return 1
}

# spiceinit of the kit, held to one thread and a fixed seed
proc run::spiceinit {folder} {
    global env
    set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $kit]} {
        error "ngspice init file $kit missing (check PDK_ROOT)"
    }
    set channel [open $kit]
    set text [read $channel]
    close $channel
    # OMP_NUM_THREADS alone still left two threads; num_threads is what ngspice obeys
    append text "\nset num_threads=1\nset rndseed=1\n"
    set channel [open [file join $folder .spiceinit] w]
    puts -nonewline $channel $text
    close $channel
}

# write each job's deck into its own folder and run them, as many at once as cores
proc run::all {jobs} {
    variable queue
    variable active
    variable results
    array unset results
    foreach job $jobs {
        set folder [dict get $job folder]
        file delete -force $folder
        file mkdir $folder
        run::spiceinit $folder
        set channel [open [file join $folder deck.sp] w]
        puts -nonewline $channel [dict get $job deck]
        close $channel
    }
    set queue $jobs
    set limit [run::cores]
    while {[llength $queue] > 0 || $active > 0} {
        while {$active < $limit && [llength $queue] > 0} {
            set queue [lassign $queue job]
            run::start $job
        }
        vwait run::active
    }
    set failures {}
    foreach job $jobs {
        set key [dict get $job folder]
        lassign $results($key) status seconds
        if {$status != 0} {
            lappend failures "[dict get $job label]: ngspice exited with $status, see [file join $key out.txt]"
        }
    }
    if {[llength $failures] > 0} {
        error [join $failures "\n"]
    }
    return [lmap job $jobs {lindex $results([dict get $job folder]) 1}]
}

# start one ngspice in its folder
proc run::start {job} {
    variable active
    variable started
    global env
    set folder [dict get $job folder]
    # The shell reports ngspice's end on a line of its own, because the pipe's
    # end of file can wait for other children that hold a copy of it.
    set command [list env OMP_NUM_THREADS=1 PDK=ihp-sg13g2 PDK_ROOT=$env(PDK_ROOT) \
        sh -c "cd '$folder' && ngspice -b deck.sp > out.txt 2>&1; echo ngspice-exit \$?"]
    set channel [open |$command r]
    fconfigure $channel -blocking 0
    set started($folder) [clock milliseconds]
    fileevent $channel readable [list run::finish $channel $folder]
    incr active
}

# collect one finished ngspice from its exit line
proc run::finish {channel folder} {
    variable active
    variable results
    variable started
    while {[gets $channel line] >= 0} {
        if {[regexp {^ngspice-exit (\d+)$} $line -> status]} {
            set seconds [expr {([clock milliseconds] - $started($folder)) / 1000.0}]
            set results($folder) [list $status $seconds]
            fconfigure $channel -blocking 1
            catch {close $channel}
            incr active -1
            return
        }
    }
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        catch {close $channel}
        set results($folder) [list 1 [expr {([clock milliseconds] - $started($folder)) / 1000.0}]]
        incr active -1
    }
}
