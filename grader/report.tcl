# Results as text lines and as Gradescope's results.json.  A reason may
# carry the student's own bytes (a label, a file name): it is written as
# printable ASCII and cut to a length a student reads, so results.json is
# always valid UTF-8 and small.
namespace eval ::arlune {
    variable reasonmax 600
}

proc ::arlune::Reason {out} {
    variable reasonmax
    if {$out eq ""} {return ok}
    set s [printable $out]
    if {[string length $s] > $reasonmax} {
        set s "[string range $s 0 $reasonmax-1] ... ([expr {[string length $s] - $reasonmax}] more characters)"
    }
    return $s
}

proc ::arlune::text {results} {
    set lines {}
    set sum 0; set max 0; set errors 0
    foreach r $results {
        lassign $r id title score m out status
        if {$status eq "error"} {
            lappend lines "$id ERROR/[Fmt $m] [Reason $out]"
            incr errors
        } else {
            lappend lines "$id [Fmt $score]/[Fmt $m] [Reason $out]"
        }
        set sum [expr {$sum + $score}]
        set max [expr {$max + $m}]
    }
    set tail [expr {$errors ? " (incomplete: $errors grader errors, not the student's)" : ""}]
    lappend lines "TOTAL [Fmt $sum]/[Fmt $max]$tail"
    join $lines \n
}

proc ::arlune::Fmt {v} {
    if {$v == round($v)} {return [expr {int(round($v))}]}
    format %.2f $v
}

# SECONDS: the grading's wall time (Gradescope's execution_time).
proc ::arlune::json {results {seconds 0}} {
    package require json::write
    json::write indented 1
    set tests {}
    set sum 0
    foreach r $results {
        lassign $r id title score m out status
        lappend tests [json::write object \
            name [json::write string [printable "$id: $title"]] \
            score [Fmt $score] max_score [Fmt $m] \
            output [json::write string [Reason $out]]]
        set sum [expr {$sum + $score}]
    }
    json::write object score [Fmt $sum] execution_time [expr {round($seconds)}] \
        tests [json::write array {*}$tests]
}
