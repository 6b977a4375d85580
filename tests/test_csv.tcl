source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tcl csv.tcl]

proc write_file {name text} {
    set path [file join [temporaryDirectory] $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test records {the records after the comment and header lines} -body {
    csv::records [write_file good.csv "# made here\na,b\n1,2\n3,none\n"] a,b
} -result {{1 2} {3 none}}

test records-header {another header fails} -body {
    csv::records [write_file header.csv "# made here\na,c\n1,2\n"] a,b
} -returnCodes error -match glob -result {*has no header 'a,b'*}

test records-width {a record with a field too many fails} -body {
    csv::records [write_file wide.csv "# made here\na,b\n1,2,3\n"] a,b
} -returnCodes error -match glob -result {*has 3 fields, not 2*}

test records-missing {a missing file fails} -body {
    csv::records [file join [temporaryDirectory] none.csv] a,b
} -returnCodes error -match glob -result {*cannot read*}

cleanupTests
