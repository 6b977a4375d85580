# record files: a comment line, a header line, then one comma-separated record a line
namespace eval csv {}

# records of path whose second line is header, each a list of as many fields as the header has
proc csv::records {path header} {
    if {![file readable $path]} {
        error "csv: cannot read $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 1] ne $header} {
        error "csv: $path has no header '$header'"
    }
    set width [llength [split $header ,]]
    set records {}
    foreach line [lrange $lines 2 end] {
        set fields [split $line ,]
        if {[llength $fields] != $width} {
            error "csv: $path: '$line' has [llength $fields] fields, not $width"
        }
        lappend records $fields
    }
    return $records
}
