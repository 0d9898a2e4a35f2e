# Test results and listed misses

source [file join [file dirname [info script]] common.tcl]

# Record results in bash against a misses file and return the counts and lines
proc recorded {misses results} {
    set folder [kearc::run::folder record-test]
    set path [file join $folder misses]
    if {$misses ne "none"} {
        kearc::run::write $path $misses
    }
    set script "misses_file=$path\nsource tests/record.sh\n"
    foreach result $results {
        append script "record $result\n"
    }
    append script "check_misses\necho \"counts \$passed \$failed \$missed\"\n"
    set output [exec bash -c "cd $::repository && $script" 2>@1]
    file delete -force $folder
    return [lsearch -all -inline -regexp [split $output \n] {^(counts|FAIL|MISS)}]
}

test record-miss {a listed case that fails is a miss, and an unlisted failure fails} -body {
    recorded "bank-phase reads high\n" {{FAIL bank-phase x} {FAIL other y} {PASS good z}}
} -result {{MISS bank-phase: x} {FAIL other: y} {counts 1 1 1}}

test record-miss-passed {a listed case that passes fails the run} -body {
    recorded "bank-phase reads high\n" {{PASS bank-phase x}}
} -result {{FAIL bank-phase: listed in */misses, but the run did not see it fail} {counts 1 1 0}} -match glob

test record-miss-absent {a listed case that never ran fails the run} -body {
    recorded "# a comment\n\nbank-phase reads high\nbank-weight reads low\n" {{FAIL bank-phase x}}
} -result {{MISS bank-phase: x} {FAIL bank-weight: listed in */misses, but the run did not see it fail} {counts 0 1 1}} -match glob

test record-miss-prefix {a listed name matches whole names only} -body {
    recorded "bank-phase reads high\n" {{FAIL bank-phase-against-switch x} {FAIL bank-phase y}}
} -result {{FAIL bank-phase-against-switch: x} {MISS bank-phase: y} {counts 0 1 1}}

test record-misses-missing {a missing misses file fails} -body {
    recorded none {{PASS good z}}
} -result {{FAIL */misses: cannot be read} {counts 1 1 0}} -match glob

cleanupTests
