# Results as text lines and as Gradescope's results.json.
namespace eval ::arlune {}

proc ::arlune::text {results} {
    set lines {}
    set sum 0; set max 0; set errors 0
    foreach r $results {
        lassign $r id title score m out status
        if {$status eq "error"} {
            lappend lines "$id ERROR/[Fmt $m] $out"
            incr errors
        } else {
            lappend lines "$id [Fmt $score]/[Fmt $m] [expr {$out eq "" ? "ok" : $out}]"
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

proc ::arlune::json {results} {
    package require json::write
    json::write indented 1
    set tests {}
    set sum 0
    foreach r $results {
        lassign $r id title score m out status
        lappend tests [json::write object \
            name [json::write string "$id: $title"] \
            score [Fmt $score] max_score [Fmt $m] \
            output [json::write string [expr {$out eq "" ? "ok" : $out}]]]
        set sum [expr {$sum + $score}]
    }
    json::write object score [Fmt $sum] tests [json::write array {*}$tests]
}
