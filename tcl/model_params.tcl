# model parameter file at the corner that signoff gives, or the configuration that runs it
source [file join [file dirname [file normalize [info script]]] model_blocks.tcl]

# the project's configuration cut to its include, library, cells and spice settings, with one command bench
# that writes model/params_CORNER.txt and that no row reads
proc blocks::config {source target} {
    set kept [config_cut $source]
    set cells ""
    foreach line $kept {
        regexp {^\s*cells\s*=\s*(\[.*\])\s*$} $line -> cells
    }
    if {$cells eq ""} {
        error "blocks: no cells in the library of $source"
    }
    lappend kept "" {[[bench]]} {name = "blocks"} {command = "tclsh tcl/model_params.tcl model"} "cell = $cells" "minutes = 20"
    write_config $target "# written by tcl/model_params.tcl from $source" $kept
}

proc blocks::main {arguments} {
    if {[lindex $arguments 0] eq "config" && [llength $arguments] == 3} {
        config [lindex $arguments 1] [lindex $arguments 2]
        return
    }
    if {[llength $arguments] != 1} {
        error "usage: tclsh tcl/model_params.tcl FOLDER | config SOURCE TARGET"
    }
    foreach name {DIR HEADER NETLIST VDD CORNER} {
        if {![info exists ::env(SIGNOFF_$name)]} {
            error "blocks: SIGNOFF_$name is not set; run through signoff"
        }
    }
    set path [file join [lindex $arguments 0] params_$::env(SIGNOFF_CORNER).txt]
    characterise $::env(SIGNOFF_DIR) $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $::env(SIGNOFF_VDD) \
        $::env(SIGNOFF_CORNER) $path
    puts "wrote $path"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {blocks::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
