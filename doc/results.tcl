# ----------------------------------------------------------------------------
# results.tcl  sign-off results page from the run's reports
# ----------------------------------------------------------------------------
#
# Usage: tclsh doc/results.tcl ?-reports FOLDER? RUN OUTPUT CONFIGURATION ...

package require Tcl 8.6
package require json
package require csv

set title "bootrailwatch sign-off results"

# checks of a drawn cell, in the order of the page
set drawnChecks {drc DRC lvs LVS pex PEX lef LEF abutment Abutment original Original routed Routed}

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

proc readText {path what} {
    if {![file isfile $path]} {
        error "$path: no $what"
    }
    try {
        set channel [open $path]
        set text [read $channel]
        close $channel
    } on error message {
        error "$path: unreadable $what ($message)"
    }
    return $text
}

# The name is the file's own unless the configuration sets one; a name
# built from [vars] would need signoff's -D values, so it is refused.
proc configurationName {path} {
    if {[string match *.limits.toml $path]} {
        error "$path is a limits file, not a configuration"
    }
    set name [file rootname [file tail $path]]
    foreach line [split [readText $path configuration] \n] {
        if {[regexp {^\s*\[} $line]} {
            break
        }
        if {![regexp {^\s*name\s*=} $line]} {
            continue
        }
        if {![regexp {^\s*name\s*=\s*(?:"([^"]*)"|'([^']*)')\s*(?:#.*)?$} $line -> double single]} {
            error "$path: unread name line \"$line\""
        }
        set name "$double$single"
        if {[string first "\$" $name] >= 0} {
            error "$path: the name $name takes \[vars\], which this page cannot expand"
        }
    }
    return $name
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

proc need {condition path message} {
    if {![uplevel 1 [list expr $condition]]} {
        error "$path: $message"
    }
}

proc readReport {path name} {
    set text [readText $path report]

    # json2dict reads past trailing text and validate passes some broken
    # lists, so the report must satisfy both.
    if {![json::validate $text] || [catch {json::json2dict $text} report]} {
        error "$path: not a JSON report"
    }
    need {![catch {dict size $report}]} $path "not a JSON object"
    foreach key {version name verdict not_run figures checks} {
        need {[dict exists $report $key]} $path "no $key"
    }
    need {[dict get $report name] eq $name} $path "a report of [dict get $report name], not of $name"
    need {[dict get $report verdict] in {PASS OPEN PARTIAL FAIL}} $path "unknown verdict [dict get $report verdict]"

    dict for {figure value} [dict get $report figures] {
        need {[string is double -strict $value]} $path "figure $figure is not a number ($value)"
    }
    dict for {check result} [dict get $report checks] {
        foreach key {status items figures notes} {
            need {[dict exists $result $key]} $path "check $check has no $key"
        }
        need {[dict get $result status] in {pass fail error open n/a}} $path \
            "check $check has the unknown status [dict get $result status]"
        foreach item [dict get $result items] {
            foreach key {name status text} {
                need {[dict exists $item $key]} $path "an item of check $check has no $key"
            }
            need {[dict get $item status] in {pass fail error}} $path \
                "item [dict get $item name] of $check has the unknown status [dict get $item status]"
        }
    }
    return $report
}

# The line that signoff prints last, rebuilt from the checks' states in
# their order; the verdict that they give must be the report's own.
proc verdictLine {report path} {
    set named [dict create pass {} failed {} open {} n/a {}]
    dict for {check result} [dict get $report checks] {
        set status [dict get $result status]
        dict lappend named [expr {$status in {fail error} ? "failed" : $status}] $check
    }
    set passed [dict get $named pass]
    set failed [dict get $named failed]
    set open [dict get $named open]
    set notRun [dict get $report not_run]

    if {[llength $failed] || !([llength $passed] || [llength $open])} {
        set verdict FAIL
    } elseif {[llength $notRun]} {
        set verdict PARTIAL
    } elseif {[llength $open]} {
        set verdict OPEN
    } else {
        set verdict PASS
    }
    need {$verdict eq [dict get $report verdict]} $path \
        "the verdict [dict get $report verdict] disagrees with its checks, which give $verdict"

    set first "[llength $passed] passed"
    if {$verdict eq "FAIL" && ![llength $passed] && ![llength $failed]} {
        append first ", and a run that judges nothing fails"
    }
    set parts [list $first]
    foreach {words names} [list failed $failed open $open "not applicable" [dict get $named n/a] "not run" $notRun] {
        if {[llength $names]} {
            lappend parts "$words: [join $names {, }]"
        }
    }
    set name [dict get $report name]
    set suffix [expr {$verdict eq "PASS" ? "" : " (not signed off)"}]
    return "SIGNOFF $verdict $name$suffix: [join $parts {; }]"
}

# ----------------------------------------------------------------------------
# Specification rows
# ----------------------------------------------------------------------------

# A row's result as signoff words it: VALUE UNIT (LIMITS) at WHERE, and
# "; N values from A to B, K outside" where there is more than one value.
proc parseResult {text path row} {
    set count 1
    if {[regexp {^(.*); (\d+) values from \S+ to \S+(?:, \d+ outside)?$} $text -> head count]} {
        set text $head
    }
    if {![regexp {^(\S+) ([^(]*)\(([^()]*)\) at (.+)$} $text -> value unit limits where]} {
        error "$path: row $row has no figure (\"$text\")"
    }
    need {[string is double -strict $value]} $path "row $row has no figure (\"$text\")"

    set min ""
    set max ""
    if {$limits ne "no limit"} {
        foreach part [split [string map {", " \u0001} $limits] \u0001] {
            if {[regexp {^at least (\S+)$} $part -> min]} {
                continue
            }
            if {![regexp {^at most (\S+)$} $part -> max]} {
                error "$path: row $row has unread limits \"$limits\""
            }
        }
        foreach bar [list $min $max] {
            need {$bar eq "" || [string is double -strict $bar]} $path "row $row has unread limits \"$limits\""
        }
    }
    return [dict create value $value unit [string trim $unit] min $min max $max where $where count $count]
}

# the smallest distance inside a limit, negative outside, as signoff takes it
proc margin {value min max} {
    set margins {}
    if {$min ne ""} {
        lappend margins [expr {$value - $min}]
    }
    if {$max ne ""} {
        lappend margins [expr {$max - $value}]
    }
    if {![llength $margins]} {
        return 0
    }
    return [tcl::mathfunc::min {*}$margins]
}

# the first of the least margin, as signoff picks it
proc worst {points min max} {
    set chosen {}
    foreach point $points {
        set margin [margin [dict get $point value] $min $max]
        if {$chosen eq "" || $margin < $least} {
            set chosen $point
            set least $margin
        }
    }
    return $chosen
}

proc readValues {path} {
    set lines [split [string trimright [readText $path "table of values"] \n] \n]
    need {[string trim [lindex $lines 0]] eq "row,where,value,unit,netlist"} $path \
        "unread header \"[lindex $lines 0]\""
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        set line [string trimright $line \r]
        if {[catch {csv::split $line} fields] || [llength $fields] != 5
                || ![string is double -strict [lindex $fields 2]]} {
            error "$path: unread line \"$line\""
        }
        lassign $fields row where value unit netlist
        dict lappend values $row [dict create where $where value $value unit $unit netlist $netlist]
    }
    return $values
}

proc statusWord {item} {
    if {[dict get $item status] eq "pass"} {
        return met
    }
    if {[dict exists $item may_stand] && [dict get $item may_stand] eq "true"} {
        return "out of reach"
    }
    if {[dict exists $item pending]} {
        return pending
    }
    return missed
}

# Rows in the order of the table of values, each with its result, its
# points, its worst point and its state; every one must have a figure.
proc specRows {report folder path} {
    set checks [dict get $report checks]
    if {"spec" in [dict get $report not_run]} {
        error "$path: the spec check was not run, so no row has a figure"
    }
    if {![dict exists $checks spec]} {
        return {}
    }
    set spec [dict get $checks spec]

    set items [dict create]
    foreach item [dict get $spec items] {
        dict set items [dict get $item name] $item
    }
    set rows [dict create]
    dict for {name item} $items {
        if {$name eq "corners" || [string match pending/* $name] || [string match */schematic $name]} {
            continue
        }
        if {$name eq "run"} {
            error "$path: the spec check did not run ([dict get $item text])"
        }
        need {[string first / $name] < 0} $path "unread item $name of the spec check"
        if {[dict get $item status] eq "error" && ![dict exists $items $name/schematic]} {
            error "$path: row $name has no figure ([dict get $item text])"
        }
        set source $item
        set figure spec.$name
        if {[dict exists $items $name/schematic]} {
            set source [dict get $items $name/schematic]
            set figure spec.$name.schematic
        }
        set row [parseResult [dict get $source text] $path $name]
        dict set row figure $figure
        dict set row status [statusWord $item]
        dict set row reason [expr {[dict exists $item pending] ? [dict get $item pending] : ""}]
        dict set rows $name $row
    }
    foreach note [dict get $spec notes] {
        if {![regexp {^stretch row (\S+), ([^:]+): (.*)$} $note -> name state text]} {
            continue
        }
        if {![regexp {^(met|missed|measured)( on the schematic)?$} $state -> word]} {
            error "$path: stretch row $name has no figure ($state: $text)"
        }
        set row [parseResult $text $path $name]
        dict set row figure spec.$name
        dict set row status "stretch $word"
        dict set row reason ""
        dict set rows $name $row
    }
    if {![dict size $rows]} {
        return {}
    }

    # worst points against the report
    set valuesPath [file join $folder spec values.csv]
    set values [readValues $valuesPath]
    dict for {name points} $values {
        need {[dict exists $rows $name]} $valuesPath "row $name is not in the report"
    }
    set ordered [dict create]
    dict for {name points} $values {
        set row [dict get $rows $name]
        set chosen [worst $points [dict get $row min] [dict get $row max]]
        set figures [dict get $report figures]
        set figure [dict get $row figure]
        if {![dict exists $figures $figure] && [dict exists $figures $figure.schematic]} {
            set figure $figure.schematic
        }
        need {[dict exists $figures $figure]} $path "row $name has no figure $figure"
        need {[dict get $chosen value] == [dict get $figures $figure]} $path \
            "the worst value of $name in values.csv, [dict get $chosen value], is not its figure [dict get $figures $figure]"
        need {[dict get $chosen where] eq [dict get $row where]} $path \
            "the worst point of $name in values.csv, [dict get $chosen where], is not the report's [dict get $row where]"
        need {[llength $points] == [dict get $row count]} $path \
            "row $name has [llength $points] values in values.csv and [dict get $row count] in the report"
        need {[dict get $chosen unit] eq [dict get $row unit]} $path \
            "row $name is in [dict get $chosen unit] in values.csv and in [dict get $row unit] in the report"
        dict set row points $points
        dict set row worst $chosen
        dict set ordered $name $row
    }
    dict for {name row} $rows {
        need {[dict exists $ordered $name]} $valuesPath "row $name has no values"
    }
    return $ordered
}

# ----------------------------------------------------------------------------
# Drawn cells
# ----------------------------------------------------------------------------

# one line for each check and cell, plus those that did not judge
proc drawnResults {report path} {
    global drawnChecks
    set checks [dict get $report checks]
    set lines {}
    set left {}
    foreach {check label} $drawnChecks {
        if {$check in [dict get $report not_run]} {
            lappend left "$label was not run"
            continue
        }
        if {![dict exists $checks $check]} {
            continue
        }
        set result [dict get $checks $check]
        if {[dict get $result status] eq "n/a"} {
            lappend left "$label is not applicable ([join [dict get $result notes] {; }])"
            continue
        }
        foreach item [dict get $result items] {
            set name [dict get $item name]
            if {[dict get $item status] eq "error"} {
                set what [expr {$name eq "run" ? $label : "$label of $name"}]
                error "$path: $what did not run ([dict get $item text])"
            }
            set word [expr {[dict get $item status] eq "pass" ? "passed" : "failed"}]
            if {[dict exists $item pending]} {
                set word open
            }
            lappend lines [list $label $name $word [escape [dict get $item text]]]
        }
    }
    return [list $lines $left]
}

# area from LVS and wiring from extraction, with the columns that the run gave
proc cellFigures {report lines} {
    set figures [dict get $report figures]
    set cells [lsort -unique [lmap line $lines {lindex $line 1}]]
    set header {Cell}
    set columns {}
    foreach {figure label} {area_um2 {Area (um2)} wiring_fF {Wiring (fF)}} {
        foreach cell $cells {
            if {[dict exists $figures $cell.$figure] && $figure ni $columns} {
                lappend columns $figure
                lappend header $label
            }
        }
    }
    if {![llength $columns]} {
        return {}
    }
    set rows [lmap cell $cells {
        list "``$cell``" {*}[lmap figure $columns {
            expr {[dict exists $figures $cell.$figure] ? [format %.1f [dict get $figures $cell.$figure]] : ""}
        }]
    }]
    return [table $header $rows]
}

# ----------------------------------------------------------------------------
# Text
# ----------------------------------------------------------------------------

# inline markup of reStructuredText in free text
proc escape {text} {
    regsub -all {([\\*`|])} $text {\\\1} text
    regsub -all {(\w)_(\W|$)} $text {\1\\_\2} text
    return $text
}

proc paragraph {text {indent ""}} {
    set lines {}
    set line $indent
    foreach word [split [string trim $text] " "] {
        if {$word eq ""} {
            continue
        }
        if {[string length $line] > [string length $indent]
                && [string length $line] + 1 + [string length $word] > 76} {
            lappend lines $line
            set line $indent
        }
        append line [expr {[string length $line] > [string length $indent] ? " " : ""}] $word
    }
    lappend lines $line
    return [join $lines \n]
}

proc bullet {text} {
    return "- [string range [paragraph $text {  }] 2 end]"
}

proc heading {text rule} {
    return [list $text [string repeat $rule [string length $text]] ""]
}

proc table {header rows} {
    set widths [lmap cell $header {string length $cell}]
    foreach row $rows {
        set widths [lmap width $widths cell $row {expr {max($width, [string length $cell])}}]
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule [string trimright [join [lmap width $widths cell $header {format %-${width}s $cell}] "  "]] $rule]
    foreach row $rows {
        lappend lines [string trimright [join [lmap width $widths cell $row {format %-${width}s $cell}] "  "]]
    }
    lappend lines $rule ""
    return $lines
}

proc number {value} {
    return [format %.5g $value]
}

# ----------------------------------------------------------------------------
# Page
# ----------------------------------------------------------------------------

proc rowSection {number rows spec} {
    set lines [heading "$number Rows" -]
    lappend lines [paragraph "The rows of the specification are given in the following table.\
        The worst value is taken over the row's corners, conditions and samples, and is\
        given with the corner, conditions and sample where it occurred. A stretch row is\
        printed and gates nothing."] ""
    set table {}
    dict for {row result} $rows {
        set worst [dict get $result worst]
        set unit [dict get $result unit]
        lappend table [list "``$row``" [dict get $result min] [dict get $result max] $unit \
            [number [dict get $worst value]] [dict get $worst where] [dict get $result status]]
    }
    lappend lines {*}[table {Row Min Max Unit Worst Corner Status} $table]

    set open {}
    dict for {row result} $rows {
        if {[dict get $result reason] ne ""} {
            lappend open "``$row``" "[paragraph [escape [dict get $result reason]] {    }]" ""
        }
    }
    if {[llength $open]} {
        lappend lines [paragraph "The rows that are not met stand in signoff/pending with the\
            following reasons."] "" {*}$open
    }

    set notes [lsearch -all -inline -not -glob [dict get $spec notes] {stretch row *}]
    if {[llength $notes]} {
        lappend lines "The spec check noted the following." ""
        foreach note $notes {
            lappend lines [bullet [escape $note]]
        }
        lappend lines ""
    }
    return $lines
}

proc cornerSection {number rows} {
    set corners {}
    dict for {row result} $rows {
        foreach point [dict get $result points] {
            regexp {^[^\s,]+} [dict get $point where] corner
            if {$corner ni $corners} {
                lappend corners $corner
            }
        }
    }
    set lines [heading "$number Values by corner" -]
    lappend lines [paragraph "The worst value of each row at each corner, over the row's conditions\
        and samples, is given in the following table, with the netlist that was simulated. A\
        blank cell is a corner at which the row is not measured."] ""
    set table {}
    dict for {row result} $rows {
        set points [dict get $result points]
        set cells [list "``$row``" [dict get $result unit] [lsort -unique [lmap point $points {dict get $point netlist}]]]
        foreach corner $corners {
            set here [lmap point $points {
                regexp {^[^\s,]+} [dict get $point where] found
                if {$found ne $corner} continue
                set point
            }]
            if {[llength $here]} {
                lappend cells [number [dict get [worst $here [dict get $result min] [dict get $result max]] value]]
            } else {
                lappend cells ""
            }
        }
        lappend table $cells
    }
    lappend lines {*}[table [list Row Unit Netlist {*}$corners] $table]
    return $lines
}

proc drawnSection {number report path} {
    lassign [drawnResults $report $path] results left
    if {![llength $results] && ![llength $left]} {
        return {}
    }
    set lines [heading "$number Layout" -]
    if {[llength $results]} {
        lappend lines "The checks of the drawn cells are given in the following table." ""
        lappend lines {*}[table {Check Cell Status Result} [lmap line $results {
            lreplace $line 1 1 "``[lindex $line 1]``"
        }]]
        set figures [cellFigures $report $results]
        if {[llength $figures]} {
            lappend lines [paragraph "The size of each cell from LVS, and its wiring capacitance\
                from extraction where it was run, are given in the following table."] "" {*}$figures
        }
    }
    if {[llength $left]} {
        lappend lines [paragraph "[escape [join $left {. }]]."] ""
    }
    foreach {check label} $::drawnChecks {
        if {[dict exists $report checks $check]} {
            set result [dict get $report checks $check]
            if {[dict get $result status] ne "n/a"} {
                foreach note [dict get $result notes] {
                    lappend notes [bullet [escape "$label: $note"]]
                }
            }
        }
    }
    if {[info exists notes]} {
        lappend lines "The drawn checks noted the following." "" {*}$notes ""
    }
    return $lines
}

proc page {run configurations} {
    global title
    set lines [list \
        ".. ----------------------------------------------------------------------------" \
        ".. results.rst  sign-off results, written by make results" \
        ".. ----------------------------------------------------------------------------" \
        "" \
        [string repeat = [string length $title]] $title [string repeat = [string length $title]] ""]

    lappend lines {*}[heading "1. Run" =]
    lappend lines [paragraph "This page is written by ``make results`` from ``doc/results.tcl``\
        and is not edited by hand. Its figures come from the reports that ``signoff run`` wrote\
        for each configuration (``report.json`` and ``spec/values.csv`` in its folder under\
        ``build/signoff``), in the following run: [escape $run]."] ""
    lappend lines [paragraph "The verdict of each configuration is given below as signoff\
        printed it, rebuilt from the states of the checks in its report."] "" "::" ""
    foreach configuration $configurations {
        lappend lines "    [dict get $configuration verdict]"
    }
    lappend lines ""

    set section 1
    foreach configuration $configurations {
        incr section
        set name [dict get $configuration name]
        set report [dict get $configuration report]
        lappend lines {*}[heading "$section. Configuration $name" =]
        lappend lines [paragraph "The configuration is ``[dict get $configuration path]``, judged by\
            signoff [dict get $report version]."] ""

        set part 0
        set drawn [drawnSection $section.1 $report [dict get $configuration reportPath]]
        if {[llength $drawn]} {
            incr part
            lappend lines {*}$drawn
        }
        set rows [dict get $configuration rows]
        if {![dict size $rows]} {
            incr part
            lappend lines {*}[heading "$section.$part Rows" -] "The configuration has no specification rows." ""
            continue
        }
        set spec [dict get $report checks spec]
        lappend lines {*}[rowSection $section.[incr part] $rows $spec]
        lappend lines {*}[cornerSection $section.[incr part] $rows]
    }
    return [join [lrange $lines 0 end-1] \n]\n
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc main {arguments} {
    set reports build/signoff
    if {[lindex $arguments 0] eq "-reports"} {
        set reports [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] < 3} {
        error "usage: tclsh doc/results.tcl ?-reports FOLDER? RUN OUTPUT CONFIGURATION ..."
    }
    set configurationPaths [lassign $arguments run output]
    if {[string trim $run] eq ""} {
        error "no run is named: give the run as RUN=\"text naming the run\""
    }

    set configurations {}
    foreach path $configurationPaths {
        set name [configurationName $path]
        set folder [file join $reports $name]
        set reportPath [file join $folder report.json]
        if {![file isfile $reportPath]} {
            error "$reportPath: no report of $path; run signoff run $path first"
        }
        set report [readReport $reportPath $name]
        lappend configurations [dict create name $name path $path report $report reportPath $reportPath \
            verdict [verdictLine $report $reportPath] rows [specRows $report $folder $reportPath]]
    }

    # The page is written whole, so a failed run leaves the old one as it was.
    set text [page [string trim $run] $configurations]
    set channel [open $output.new w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $output.new $output
}

if {[catch {main $argv} message]} {
    puts stderr "results: $message"
    exit 1
}
