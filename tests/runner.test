# =============================================================================
# runner.test    Tests for the test runner's parsing and totals
# =============================================================================

package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] run.tcl]

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

proc summary {name total passed skipped failed} {
    format "%s:\tTotal\t%d\tPassed\t%d\tSkipped\t%d\tFailed\t%d" \
        $name $total $passed $skipped $failed
}

# tcltest output of a failed test
proc failed_block {name} {
    join [list "" "==== $name some description FAILED" "==== Contents of test case:" \
        "    expr 1" "---- Result was:" "1" "---- Result should have been (exact matching):" \
        "2" "==== $name FAILED" ""] \n
}

proc fields {result keys} {
    lmap key $keys {dict get $result $key}
}

proc script_file {text} {
    set channel [file tempfile path runner.tcl]
    puts $channel $text
    close $channel
    lappend ::scripts $path
    return $path
}
set scripts {}

# -----------------------------------------------------------------------------
# Summary parsing
# -----------------------------------------------------------------------------

test parse-1.1 {a normal summary} -body {
    set text "++++ a-1 PASSED\n++++ a-2 PASSED\n[summary a.test 3 2 1 0]\n"
    fields [runner::parse $text] {status total passed skipped failed failures passes}
} -result {ok 3 2 1 0 {} {a-1 a-2}}

test parse-1.2 {a summary between other output} -body {
    set text "Loading cells\n[summary params.magic.test 5 5 0 0]\nUsing technology \"sky130A\""
    fields [runner::parse $text] {status passed}
} -result {ok 5}

test parse-2.1 {output without a summary is broken} -body {
    fields [runner::parse "++++ a-1 PASSED\nError parsing \"a.test\": boom\n"] {status reason}
} -result {broken {no summary line}}

test parse-2.2 {empty output is broken} -body {
    fields [runner::parse ""] {status reason}
} -result {broken {no summary line}}

test parse-2.3 {a garbled summary line is broken} -body {
    fields [runner::parse "a.test:\tTotal\t3\tPassed\tthree\tSkipped\t0\tFailed\t0\n"] {status reason}
} -result {broken {garbled summary line}}

test parse-2.4 {a cut-off summary line is broken} -body {
    fields [runner::parse "a.test:\tTotal\t3\tPassed\t3\tSki"] {status reason}
} -result {broken {garbled summary line}}

test parse-2.5 {counts that do not add up are broken} -body {
    fields [runner::parse "[summary a.test 4 2 1 0]\n"] {status reason}
} -result {broken {garbled summary line}}

test parse-2.6 {two summary lines are broken} -body {
    fields [runner::parse "[summary a.test 1 1 0 0]\n[summary a.test 1 1 0 0]\n"] status
} -result broken

test parse-2.7 {failures the summary counts but does not name are broken} -body {
    fields [runner::parse "[failed_block a-1][summary a.test 3 1 0 2]\n"] {status reason}
} -result {broken {summary gives 2 failed tests but 1 are named}}

test parse-3.1 {two failures are named in output order} -body {
    set text "[failed_block a-1][failed_block b-2][summary a.test 3 1 0 2]\n"
    fields [runner::parse $text] {status failed failures}
} -result {ok 2 {a-1 b-2}}

test parse-3.2 {two failures in the other order} -body {
    set text "[failed_block b-2][failed_block a-1][summary a.test 3 1 0 2]\n"
    fields [runner::parse $text] {status failed failures}
} -result {ok 2 {b-2 a-1}}

test parse-3.3 {the opening line of a failure does not count twice} -body {
    llength [dict get [runner::parse "[failed_block a-1][summary a.test 1 0 0 1]"] failures]
} -result 1

# -----------------------------------------------------------------------------
# Misses file
# -----------------------------------------------------------------------------

test misses-1.1 {names with reasons, comments and blank lines skipped} -body {
    runner::misses "# header\n\nbad-1    netlist reads a key   \n  bad-2\tanother reason\nbad-3\n"
} -result {bad-1 {netlist reads a key} bad-2 {another reason} bad-3 {no reason given}}

# -----------------------------------------------------------------------------
# Totals
# -----------------------------------------------------------------------------

test tally-1.1 {a file without a summary counts as one failure} -body {
    set results [list \
        [runner::judge tests/a.test "[summary a.test 2 2 0 0]" ""] \
        [runner::judge tests/b.test "boom" ""]]
    fields [runner::tally $results {}] {passed failed missed lines}
} -result {2 1 0 {{file failed: tests/b.test (no summary line)}}}

test tally-1.2 {a file that exits with an error fails even with a summary} -body {
    set results [list [runner::judge tests/a.test "[summary a.test 2 2 0 0]" "exit status 1"]]
    fields [runner::tally $results {}] {passed failed lines}
} -result {2 1 {{file failed: tests/a.test (exit status 1)}}}

test tally-1.3 {a timed-out file without a summary gives both reasons} -body {
    set results [list [runner::judge tests/a.test "" "timed out after 600 s"]]
    fields [runner::tally $results {}] {passed failed lines}
} -result {0 1 {{file failed: tests/a.test (timed out after 600 s, no summary line)}}}

test tally-1.4 {no test file at all is a failure} -body {
    fields [runner::tally {} {}] {passed failed lines}
} -result {0 1 {{no test file was found}}}

test tally-2.1 {two failures in either order count twice} -body {
    set first  "[failed_block a-1][failed_block b-2][summary a.test 3 1 0 2]"
    set second "[failed_block b-2][failed_block a-1][summary a.test 3 1 0 2]"
    lmap text [list $first $second] {
        fields [runner::tally [list [runner::judge tests/a.test $text ""]] {}] {passed failed}
    }
} -result {{1 2} {1 2}}

test tally-2.2 {every failure is printed with its file} -body {
    set text "[failed_block b-2][failed_block a-1][summary a.test 3 1 0 2]"
    dict get [runner::tally [list [runner::judge tests/a.test $text ""]] {}] lines
} -result {{FAILED: b-2 (tests/a.test)} {FAILED: a-1 (tests/a.test)}}

test tally-3.1 {a listed miss that fails counts in neither total} -body {
    set text "++++ a-2 PASSED\n[failed_block a-1][summary a.test 2 1 0 1]"
    fields [runner::tally [list [runner::judge tests/a.test $text ""]] {a-1 {known bug}}] \
        {passed failed missed lines}
} -result {1 0 1 {{miss: a-1 (known bug)}}}

test tally-3.2 {a listed miss that passes is reported} -body {
    set text "++++ a-1 PASSED\n[summary a.test 1 1 0 0]"
    fields [runner::tally [list [runner::judge tests/a.test $text ""]] {a-1 {known bug}}] \
        {passed failed missed lines}
} -result {1 0 0 {{listed miss passes: a-1}}}

test tally-3.3 {a listed miss that did not run is reported} -body {
    set text "++++ a-2 PASSED\n[summary a.test 1 1 0 0]"
    dict get [runner::tally [list [runner::judge tests/a.test $text ""]] {a-1 {known bug}}] lines
} -result {{listed miss did not run: a-1}}

# -----------------------------------------------------------------------------
# Processes
# -----------------------------------------------------------------------------

test execute-1.1 {a script that exits early fails with its status} -body {
    set path [script_file "puts started\nexit 3"]
    runner::execute [list [info nameofexecutable] $path] [pwd]
} -result {started {exit status 3}}

test execute-1.2 {a script that runs too long is stopped} -setup {
    set limit $runner::time_limit
    set runner::time_limit 1
} -body {
    set path [script_file "after 20000"]
    lindex [runner::execute [list [info nameofexecutable] $path] [pwd]] 1
} -cleanup {
    set runner::time_limit $limit
} -result {timed out after 1 s}

test execute-1.3 {standard error is kept in the output} -body {
    set path [script_file "puts stderr oops"]
    runner::execute [list [info nameofexecutable] $path] [pwd]
} -result {oops {}}

file delete {*}$scripts
cleanupTests
