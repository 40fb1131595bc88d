# Toggle-rate search

namespace eval search {
    # rates and counts of every search
    variable defaults {
        settle_hz 0.4e9
        tolerance 0.01
        max_runs 9
        grow 1.6
        narrow 0.03
        near 0.02
        warmup 2
        judged 2
        step_divisor 200
        ramp 20p
        start 100p
    }

    # columns of a bracket fixture
    variable bracket_columns {corner supply celsius search pass_ghz fail_ghz}
}

# Deck parts

# settings with the defaults filled in and every search checked
proc search::settings {given} {
    variable defaults
    set settings [dict merge $defaults $given]
    foreach key {bench searches} {
        if {![dict exists $settings $key]} {
            error "search: no $key in the settings"
        }
    }
    foreach key [dict keys $settings] {
        if {$key ni [list {*}[dict keys $defaults] bench searches brackets settle_measures settle_figures report]} {
            error "search: unknown setting $key"
        }
    }
    set ids {}
    foreach item [dict get $settings searches] {
        foreach key {id name input sources outputs} {
            if {![dict exists $item $key]} {
                error "search: a search has no $key"
            }
        }
        set id [dict get $item id]
        if {![regexp {^[a-z][a-z0-9]*$} $id] || $id in $ids} {
            error "search: search id '$id' is not a new lower-case word"
        }
        lappend ids $id
        if {[llength [dict get $item sources]] != 2 || [llength [dict get $item outputs]] != 2} {
            error "search: search $id needs a source and an output list for each of its two copies"
        }
        foreach list [dict get $item outputs] {
            if {[llength $list] == 0} {
                error "search: search $id has a copy without outputs"
            }
        }
    }
    if {[llength $ids] == 0} {
        error "search: no search in the settings"
    }
    if {![dict exists $settings brackets]} {
        dict set settings brackets {}
    }
    foreach key {settle_measures settle_figures report} {
        if {![dict exists $settings $key]} {
            dict set settings $key {}
        }
    }
    return $settings
}

# parameters and sources: one square wave for each copy, both from rest at start
proc search::sources {settings} {
    set settings [search::settings $settings]
    set rates {}
    foreach item [dict get $settings searches] {
        set id [dict get $item id]
        lappend rates fa_$id=1g fb_$id=1g
    }
    set lines [list ".param [join $rates]" \
        ".param ramp=[dict get $settings ramp] start=[dict get $settings start]" \
        ".csparam supply={vdd}" ".csparam ramp={ramp}" ".csparam start={start}" \
        "RCELSIUS celsius 0 1k"]
    foreach item [dict get $settings searches] {
        set id [dict get $item id]
        foreach copy {a b} node [dict get $item sources] {
            lappend lines "VIN_$id$copy $node 0 PULSE(0 {vdd} {start} {ramp} {ramp} {0.5/f${copy}_$id-ramp} {1/f${copy}_$id})"
        }
    }
    return $lines
}

# the .control section that runs the settling run and every search
proc search::control {settings} {
    set settings [search::settings $settings]
    set bench [dict get $settings bench]
    set searches [dict get $settings searches]
    set ids [lmap item $searches {dict get $item id}]
    set outputs {}
    foreach item $searches {
        foreach list [dict get $item outputs] {
            lappend outputs {*}$list
        }
    }

    set out {}
    lappend out ".control" "* Search settings"
    lappend out "* State lives in the const plot, because each transient's plot is destroyed."
    lappend out "setplot const"
    foreach key {settle_hz tolerance max_runs grow narrow near warmup judged step_divisor} {
        lappend out "let $key = [dict get $settings $key]"
    }
    lappend out {let half = supply / 2} {let high = 0.9 * supply} {let low = 0.1 * supply}
    lappend out "set searches = ( [join $ids] )"
    lappend out "set outputs = ( [join $outputs] )"

    lappend out "" "* Settling run: every copy slow"
    lappend out {foreach search $searches}
    lappend out {  alterparam fa_$search = $&settle_hz} {  alterparam fb_$search = $&settle_hz} end
    lappend out reset {let period = 1 / settle_hz} {let stop = start + 2 * period} \
        {let step = period / 100} {tran 1p $&stop 0 $&step}
    lappend out {let rise_at = const.start + const.ramp / 2 + const.period} \
        {let fall_at = rise_at + const.period / 2}
    lappend out "* crossings are looked for from the start of each ramp"
    lappend out {let rise_from = rise_at - const.ramp / 2} {let fall_from = fall_at - const.ramp / 2}

    lappend out "" "* Delay of each output, for the judged windows, and its arrival within 10% of"
    lappend out "* the new rail, for the first guess"
    lappend out {foreach out $outputs}
    lappend out {  * sense: the output follows the square wave where it is low before a rise}
    lappend out {  meas tran before_$out find v($out) at=$&rise_at}
    lappend out {  if before_$out lt half} {    let target_rise = high} {    let target_fall = low} \
        {  else} {    let target_rise = low} {    let target_fall = high} {  end}
    lappend out {  meas tran delay_rise_$out trig at=$&rise_at targ v($out) val=$&half cross=1 td=$&rise_from}
    lappend out {  meas tran delay_fall_$out trig at=$&fall_at targ v($out) val=$&half cross=1 td=$&fall_from}
    lappend out {  meas tran arrive_rise_$out when v($out)=$&target_rise cross=1 td=$&rise_from}
    lappend out {  meas tran arrive_fall_$out when v($out)=$&target_fall cross=1 td=$&fall_from}
    lappend out end
    foreach item $searches {
        set id [dict get $item id]
        set input [dict get $item input]
        lappend out "meas tran input_rise_$id when v($input)=\$&half cross=1 td=\$&rise_from"
        lappend out "meas tran input_fall_$id when v($input)=\$&half cross=1 td=\$&fall_from"
    }
    lappend out {*}[dict get $settings settle_measures]
    lappend out "setplot const" {let celsius = @rcelsius[temp]}
    lappend out {foreach out $outputs}
    lappend out {  let follows_$out = tran1.before_$out lt half}
    lappend out {  let delay_rise_$out = tran1.delay_rise_$out}
    lappend out {  let delay_fall_$out = tran1.delay_fall_$out}
    lappend out end

    lappend out "" "* Settling time of each search from its input, over the first copy, and the"
    lappend out "* latest delay over both copies, so that every judged window is simulated"
    foreach item $searches {
        set id [dict get $item id]
        lappend out "let settle_$id = 0" "let latency_$id = 0"
        foreach node [lindex [dict get $item outputs] 0] {
            lappend out "let settle_$id = max(settle_$id, max(tran1.arrive_rise_$node - tran1.input_rise_$id, tran1.arrive_fall_$node - tran1.input_fall_$id))"
        }
        foreach list [dict get $item outputs] {
            foreach node $list {
                lappend out "let latency_$id = max(latency_$id, max(delay_rise_$node, delay_fall_$node))"
            }
        }
    }
    lappend out {*}[dict get $settings settle_figures]
    lappend out "destroy all"
    foreach item $searches {
        set id [dict get $item id]
        lappend out "let settle_ps_$id = settle_$id * 1e12"
    }
    lappend out "echo \"$bench settling run: [join [lmap item $searches {string cat [dict get $item name] " \$&settle_ps_" [dict get $item id] " ps"}] {, }]\""

    lappend out "" "* Start of each search: the committed bracket of this supply and temperature, or"
    lappend out "* else one over twice the settling time and one step up"
    foreach id $ids {
        lappend out "let start_pass_$id = 0" "let start_fail_$id = 0"
    }
    set names [lmap item $searches {dict get $item name}]
    foreach corner [search::corners [dict get $settings brackets] [lmap name $names id $ids {list $name $id}]] {
        lassign $corner supply celsius rows
        lappend out "if abs(supply - ($supply)) lt 1e-6 and abs(celsius - ($celsius)) lt 1e-3"
        foreach {id pass fail} $rows {
            lappend out "  let start_pass_$id = ${pass}e9" "  let start_fail_$id = ${fail}e9"
        }
        lappend out end
    }
    lappend out {foreach search $searches}
    lappend out {  if start_pass_$search gt 0 and start_fail_$search gt start_pass_$search}
    lappend out {    let first_$search = start_pass_$search} {    let second_$search = start_fail_$search}
    lappend out {  else}
    lappend out {    let start_pass_$search = 0} {    let start_fail_$search = 0}
    lappend out {    let first_$search = 1 / (2 * settle_$search)} {    let second_$search = first_$search * grow}
    lappend out {  end}
    foreach name {pass fail pass_short fail_short pass2 pass2_short fail2 fail2_short done inversions} {
        lappend out "  let ${name}_\$search = 0"
    }
    lappend out {  let runs_$search = 1} end {let runs = 1}

    lappend out "" "* Search: both copies of each search start from rest, one at each rate, so that"
    lappend out "* both rates are judged after the same warm-up"
    lappend out {while runs lt max_runs}
    lappend out "  if [join [lmap id $ids {string cat done_ $id}] { and }]" "    break" "  end"
    lappend out {  let stop = 0} {  let step = 1}
    lappend out {  foreach search $searches}
    lappend out {    let value = first_$search} {    alterparam fa_$search = $&value}
    lappend out {    let value = second_$search} {    alterparam fb_$search = $&value}
    lappend out {    let stop = max(stop, start + ramp + (warmup + judged) / min(first_$search, second_$search) + latency_$search)}
    lappend out {    let step = min(step, 1 / max(first_$search, second_$search) / step_divisor)}
    lappend out {  end}
    lappend out {  reset} {  tran 1p $&stop 0 $&step} {  setplot const} {  let runs = runs + 1}

    lappend out "" "  * period of each output's copy"
    foreach item $searches {
        set id [dict get $item id]
        foreach rate {first second} list [dict get $item outputs] {
            foreach node $list {
                lappend out "  let period_$node = 1 / ${rate}_$id"
            }
        }
    }

    lappend out "" "  * swing shortfall of each output: worst over the judged half periods, as a"
    lappend out "  * share of the supply; above zero is a miss"
    lappend out {  foreach out $outputs}
    lappend out {    let short_$out = -1}
    lappend out {    let edge = 2 * warmup}
    lappend out {    while edge lt 2 * (warmup + judged)}
    lappend out {      let edge_at = start + ramp / 2 + edge * period_$out / 2}
    lappend out {      if edge % 2 eq 0}
    lappend out {        let from = edge_at + delay_rise_$out} {        let to_high = follows_$out}
    lappend out {      else}
    lappend out {        let from = edge_at + delay_fall_$out} {        let to_high = not follows_$out}
    lappend out {      end}
    lappend out {      let window = (tran1.time ge from) and (tran1.time le from + period_$out / 2)}
    lappend out {      if to_high}
    lappend out {        let miss = (high - vecmax(tran1.$out * window)) / supply}
    lappend out {      else}
    lappend out {        let miss = (vecmin(tran1.$out + 2 * supply * (1 - window)) - low) / supply}
    lappend out {      end}
    lappend out {      let short_$out = max(short_$out, miss)}
    lappend out {      let edge = edge + 1}
    lappend out {    end}
    lappend out {  end}
    lappend out {  destroy all}

    lappend out "" "  * shortfall of each search at each rate, worst over the copy's outputs"
    foreach item $searches {
        set id [dict get $item id]
        foreach rate {first second} list [dict get $item outputs] {
            lappend out "  let ${rate}_short_$id = -1"
            foreach node $list {
                lappend out "  let ${rate}_short_$id = max(${rate}_short_$id, short_$node)"
            }
        }
    }

    lappend out "" "  * bracket of each search"
    lappend out {  foreach search $searches}
    lappend out {    if not done_$search}
    lappend out {      let runs_$search = runs}
    lappend out {      foreach probe first second}
    lappend out {        let shown_rate = {$probe}_$search}
    lappend out {        let shown_short = {$probe}_short_$search}
    lappend out "        echo \"$bench run \$&runs search \$search: \$&shown_rate Hz, shortfall \$&shown_short\""
    lappend out {      end}
    lappend out {      foreach probe first second}
    lappend out {        let rate = {$probe}_$search}
    lappend out {        let short = {$probe}_short_$search}
    lappend out {        * A pass at or above a known miss, or a miss at or below a known}
    lappend out {        * pass, is printed and left out, so the bracket only narrows.}
    lappend out {        if short le 0}
    lappend out {          if fail_$search gt 0 and rate ge fail_$search}
    lappend out {            let bound = fail_$search}
    lappend out "            echo \"$bench run \$&runs search \$search: pass at \$&rate Hz lies above the miss at \$&bound Hz\""
    lappend out {            let inversions_$search = inversions_$search + 1}
    lappend out {          else}
    lappend out {            if rate gt pass_$search}
    lappend out {              let pass2_$search = pass_$search}
    lappend out {              let pass2_short_$search = pass_short_$search}
    lappend out {              let pass_$search = rate}
    lappend out {              let pass_short_$search = short}
    lappend out {            else}
    lappend out {              if rate gt pass2_$search}
    lappend out {                let pass2_$search = rate}
    lappend out {                let pass2_short_$search = short}
    lappend out {              end}
    lappend out {            end}
    lappend out {          end}
    lappend out {        else}
    lappend out {          if rate le pass_$search}
    lappend out {            let bound = pass_$search}
    lappend out "            echo \"$bench run \$&runs search \$search: miss at \$&rate Hz lies below the pass at \$&bound Hz\""
    lappend out {            let inversions_$search = inversions_$search + 1}
    lappend out {          else}
    lappend out {            if fail_$search eq 0 or rate lt fail_$search}
    lappend out {              let fail2_$search = fail_$search}
    lappend out {              let fail2_short_$search = fail_short_$search}
    lappend out {              let fail_$search = rate}
    lappend out {              let fail_short_$search = short}
    lappend out {            else}
    lappend out {              if fail2_$search eq 0 or rate lt fail2_$search}
    lappend out {                let fail2_$search = rate}
    lappend out {                let fail2_short_$search = short}
    lappend out {              end}
    lappend out {            end}
    lappend out {          end}
    lappend out {        end}
    lappend out {      end}
    lappend out {    end}
    lappend out {  end}

    lappend out "" "  * next two rates of each search"
    lappend out {  foreach search $searches}
    lappend out {    if not done_$search}
    lappend out {      if fail_$search eq 0}
    lappend out {        * no miss yet: the line through the two highest passes, where it}
    lappend out {        * meets zero shortfall within one step; else, close to zero, just}
    lappend out {        * past one and three times the goal, and far from it two steps up}
    lappend out {        let estimate = 0}
    lappend out {        if pass2_$search gt 0 and pass_short_$search gt pass2_short_$search}
    lappend out {          let estimate = pass_$search - pass_short_$search * (pass_$search - pass2_$search) / (pass_short_$search - pass2_short_$search)}
    lappend out {        end}
    lappend out {        if estimate gt pass_$search and estimate le pass_$search * grow}
    lappend out {          let first_$search = max(estimate * (1 - tolerance / 3), pass_$search * (1 + tolerance / 3))}
    lappend out {          let second_$search = first_$search * (1 + tolerance / 2)}
    lappend out {        else}
    lappend out {          if pass_short_$search gt -near}
    lappend out {            let first_$search = pass_$search * (1 + 0.9 * tolerance)}
    lappend out {            let second_$search = pass_$search * (1 + 3 * tolerance)}
    lappend out {          else}
    lappend out {            let first_$search = pass_$search * grow}
    lappend out {            let second_$search = first_$search * grow}
    lappend out {          end}
    lappend out {        end}
    lappend out {      else}
    lappend out {        if pass_$search eq 0}
    lappend out {          * no pass yet: the line through the two lowest misses, where it}
    lappend out {          * meets zero shortfall within one step; else, close to zero, just}
    lappend out {          * below one and three times the goal, and far from it two steps down}
    lappend out {          let estimate = 0}
    lappend out {          if fail2_$search gt 0 and fail2_short_$search gt fail_short_$search}
    lappend out {            let estimate = fail_$search - fail_short_$search * (fail2_$search - fail_$search) / (fail2_short_$search - fail_short_$search)}
    lappend out {          end}
    lappend out {          if estimate lt fail_$search and estimate ge fail_$search / grow}
    lappend out {            let second_$search = min(estimate * (1 + tolerance / 3), fail_$search / (1 + tolerance / 3))}
    lappend out {            let first_$search = second_$search / (1 + tolerance / 2)}
    lappend out {          else}
    lappend out {            if fail_short_$search lt near}
    lappend out {              let second_$search = fail_$search / (1 + 0.9 * tolerance)}
    lappend out {              let first_$search = fail_$search / (1 + 3 * tolerance)}
    lappend out {            else}
    lappend out {              let second_$search = fail_$search / grow}
    lappend out {              let first_$search = second_$search / grow}
    lappend out {            end}
    lappend out {          end}
    lappend out {        else}
    lappend out {          let ratio = fail_$search / pass_$search}
    lappend out {          if ratio le 1 + tolerance}
    lappend out {            let done_$search = 1}
    lappend out {          else}
    lappend out {            * Regula falsi on the shortfall, held to the middle three}
    lappend out {            * fifths of the bracket on a log scale; the other rate halves}
    lappend out {            * the larger part left, so the bracket shrinks to ratio^0.4}
    lappend out {            * at worst.}
    lappend out {            let estimate = pass_$search + (fail_$search - pass_$search) * pass_short_$search / (pass_short_$search - fail_short_$search)}
    lappend out {            if ratio le 1 + narrow}
    lappend out {              * close: both rates a third of the goal either side}
    lappend out {              let first_$search = max(estimate - tolerance * pass_$search / 3, pass_$search * ratio ^ 0.2)}
    lappend out {              let second_$search = min(estimate + tolerance * pass_$search / 3, pass_$search * ratio ^ 0.8)}
    lappend out {            else}
    lappend out {              let estimate = min(max(estimate, pass_$search * ratio ^ 0.2), pass_$search * ratio ^ 0.8)}
    lappend out {              if estimate / pass_$search gt fail_$search / estimate}
    lappend out {                let first_$search = sqrt(pass_$search * estimate)}
    lappend out {                let second_$search = estimate}
    lappend out {              else}
    lappend out {                let first_$search = estimate}
    lappend out {                let second_$search = sqrt(estimate * fail_$search)}
    lappend out {              end}
    lappend out {            end}
    lappend out {          end}
    lappend out {        end}
    lappend out {      end}
    lappend out {    end}
    lappend out {  end}
    lappend out end

    lappend out "" "* Brackets, starts and run counts"
    lappend out {foreach search $searches}
    lappend out {  let done_$search = 0}
    lappend out {  if pass_$search gt 0 and fail_$search gt 0}
    lappend out {    if fail_$search le pass_$search * (1 + tolerance)}
    lappend out {      let done_$search = 1}
    lappend out {    end}
    lappend out {  end}
    foreach name {pass fail start_pass start_fail} {
        lappend out "  let ${name}_ghz_\$search = ${name}_\$search / 1e9"
    }
    lappend out end
    foreach item $searches {
        set id [dict get $item id]
        set name [dict get $item name]
        foreach {figure vector} [list pass_ghz pass_ghz_$id fail_ghz fail_ghz_$id runs runs_$id \
                decided done_$id inversions inversions_$id start_pass_ghz start_pass_ghz_$id \
                start_fail_ghz start_fail_ghz_$id settle_ps settle_ps_$id] {
            lappend out "echo \"${name}_$figure = \$&$vector\""
        }
    }
    lappend out {echo "supply = $&supply"} {echo "celsius = $&celsius"}
    lappend out {*}[dict get $settings report]
    lappend out {echo "transients = $&runs"}
    lappend out "echo $bench search complete" quit ".endc"
    return $out
}

# Brackets fixture

# decimal notation only, because Tcl also reads nan, inf and hex
proc search::is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# rows of a fixture: corner supply celsius search pass_ghz fail_ghz, a row each
proc search::read_brackets {path} {
    variable bracket_columns
    if {[catch {open $path} channel]} {
        error "search: cannot read the bracket fixture $path"
    }
    set text [read $channel]
    close $channel
    set number 0
    set rows {}
    set seen {}
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != [llength $bracket_columns]} {
            error "search: $path:$number: expected [join $bracket_columns], got: $line"
        }
        lassign $line corner supply celsius search pass fail
        foreach name {supply celsius pass fail} {
            if {![search::is_number [set $name]]} {
                error "search: $path:$number: $name is not a number: [set $name]"
            }
        }
        if {$pass <= 0 || $fail <= $pass} {
            error "search: $path:$number: the bracket $pass to $fail GHz is empty"
        }
        if {[dict exists $seen $corner,$search]} {
            error "search: $path:$number: a second bracket for $search at $corner"
        }
        dict set seen $corner,$search 1
        lappend rows [dict create corner $corner supply $supply celsius $celsius \
            search $search pass_ghz $pass fail_ghz $fail]
    }
    return $rows
}

# rows grouped by supply and temperature: {supply celsius {id pass fail ..}} ..
proc search::corners {rows ids} {
    set ids [concat {*}$ids]
    set groups [dict create]
    foreach row $rows {
        set name [dict get $row search]
        if {![dict exists $ids $name]} {
            error "search: the bracket fixture names a search $name that the bench lacks"
        }
        set key [list [dict get $row supply] [dict get $row celsius]]
        dict lappend groups $key [dict get $ids $name] [dict get $row pass_ghz] [dict get $row fail_ghz]
    }
    set corners {}
    dict for {key values} $groups {
        lappend corners [list {*}$key $values]
    }
    return $corners
}

# brackets that one corner's run found, as rows of a fixture
proc search::run_brackets {bench folder names} {
    set path [file join $folder run.log]
    set wanted [list supply celsius]
    foreach name $names {
        lappend wanted ${name}_pass_ghz ${name}_fail_ghz ${name}_decided
    }
    set values [search::read_log $path $bench $wanted]
    set rows {}
    foreach name $names {
        if {[dict get $values ${name}_decided] != 1} {
            error "search: $path: the $name search is undecided, so it gives no bracket"
        }
        lappend rows [dict create corner [file tail $folder] supply [dict get $values supply] \
            celsius [dict get $values celsius] search $name \
            pass_ghz [dict get $values ${name}_pass_ghz] fail_ghz [dict get $values ${name}_fail_ghz]]
    }
    return $rows
}

# fixture text from the logs of a bench's last run, one folder a corner
proc search::fixture_text {bench folders names} {
    variable bracket_columns
    set lines [list "# Brackets of the $bench bench's last run, the start of its next search" \
        "# Written by benches/search/search.tcl from the run logs; refresh after a change that moves a rate." \
        "# [join $bracket_columns]"]
    foreach folder [lsort $folders] {
        foreach row [search::run_brackets $bench $folder $names] {
            lappend lines [join [lmap column $bracket_columns {dict get $row $column}]]
        }
    }
    return [join $lines \n]
}

# brackets of a fixture that a run's logs moved by more than the tolerance: one
# message a search and corner; a smaller move costs at most a transient
proc search::stale {path bench folders names {tolerance 0.01}} {
    set committed [dict create]
    foreach row [search::read_brackets $path] {
        dict set committed [dict get $row corner],[dict get $row search] $row
    }
    if {[llength $folders] == 0} {
        error "search: no run of the $bench bench to compare $path with"
    }
    set messages {}
    foreach folder [lsort $folders] {
        foreach row [search::run_brackets $bench $folder $names] {
            dict with row {}
            if {![dict exists $committed $corner,$search]} {
                lappend messages "$corner $search: no committed bracket, the run found $pass_ghz to $fail_ghz GHz"
                continue
            }
            set old_pass [dict get $committed $corner,$search pass_ghz]
            set old_fail [dict get $committed $corner,$search fail_ghz]
            if {abs($pass_ghz / $old_pass - 1) > $tolerance || abs($fail_ghz / $old_fail - 1) > $tolerance} {
                lappend messages "$corner $search: committed $old_pass to $old_fail GHz, the run found $pass_ghz to $fail_ghz GHz"
            }
        }
    }
    return $messages
}

# Log

# every "name = value" line of the ngspice log that names a wanted value
proc search::read_log {path bench names} {
    set marker "$bench search complete"
    if {[catch {open $path} channel]} {
        error "$path: cannot read the ngspice log"
    }
    set text [read $channel]
    close $channel
    set lines [split $text \n]
    if {[lsearch -exact [lmap line $lines {string trim $line}] $marker] < 0} {
        error "$path: the ngspice log ends without the line '$marker'"
    }

    set values [dict create]
    foreach line $lines {
        if {![regexp {^\s*([a-z_]+)\s*=\s*(\S*)\s*$} $line -> name value] || $name ni $names} {
            continue
        }
        if {[dict exists $values $name]} {
            error "$path: $name is printed twice"
        }
        if {![search::is_number $value]} {
            error "$path: value for $name is not a number: '$value'"
        }
        dict set values $name $value
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$path: no value for $name"
        }
    }
    return $values
}

# names that a search prints and its figures need
proc search::log_names {names} {
    set wanted transients
    foreach name $names {
        foreach figure {pass_ghz fail_ghz runs decided} {
            lappend wanted ${name}_$figure
        }
    }
    return $wanted
}

# toggle rate of one search, its passing end, after the bracket and counts are checked
proc search::rate {values name path {tolerance 0.01} {max_runs 9}} {
    set transients [dict get $values transients]
    if {$transients != int($transients) || $transients < 2 || $transients > $max_runs} {
        error "$path: $transients transients, where the search may take 2 to $max_runs"
    }
    set pass [dict get $values ${name}_pass_ghz]
    set fail [dict get $values ${name}_fail_ghz]
    set runs [dict get $values ${name}_runs]
    if {[dict get $values ${name}_decided] != 1} {
        error "$path: the $name search is undecided (bracket $pass to $fail GHz after $runs transients)"
    }
    if {$pass <= 0 || $fail <= $pass} {
        error "$path: the $name search has no bracket ($pass to $fail GHz)"
    }
    if {$fail > $pass * (1 + $tolerance) * (1 + 1e-9)} {
        error "$path: the $name bracket $pass to $fail GHz is wider than [expr {100 * $tolerance}]%"
    }
    if {$runs != int($runs) || $runs < 2 || $runs > $transients} {
        error "$path: the $name search counts $runs transients of $transients"
    }
    return $pass
}

# Refresh a bench's fixture: tclsh search.tcl refresh BENCH FIXTURE RUNS NAME ..
proc search::main {arguments} {
    if {[llength $arguments] < 5 || [lindex $arguments 0] ne "refresh"} {
        error "usage: tclsh search.tcl refresh BENCH FIXTURE RUN_FOLDER NAME ?NAME ..?"
    }
    lassign $arguments -> bench fixture runs
    set names [lrange $arguments 4 end]
    set folders [glob -nocomplain -type d -directory $runs *]
    if {[llength $folders] == 0} {
        error "search: no corner folder in $runs"
    }
    set text [search::fixture_text $bench $folders $names]
    set channel [open $fixture w]
    puts $channel $text
    close $channel
    puts "search: wrote $fixture from [llength $folders] corners"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {search::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
