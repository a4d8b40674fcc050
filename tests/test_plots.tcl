# Datasheet plot tests

source [file join $::project tools plots.tcl]

set cases [file join $::project tests cases]
# Write plots and gnuplot's work files under build/, never into the tree
set output_folder [file join $::project build tests plots]
file delete -force $output_folder
file mkdir $output_folder
set plots::work [file join $output_folder work]

proc png_written {path} {
    set channel [open $path rb]
    set magic [read $channel 8]
    close $channel
    expr {$magic eq "\x89PNG\r\n\x1a\n"}
}

test plots-1 {DNL and INL rows are read with their codes} -body {
    set rows [plots::read_linearity [file join $cases plot_linearity.txt]]
    list [llength $rows] [lindex $rows 32] [lindex $rows 64] [lindex $rows end]
} -result {1024 {32 -0.2000 0.0000} {64 0.2000 0.2000} {1023 0.0000 0.0000}}

test plots-2 {a spectrum in bins is read as bins} -body {
    lassign [plots::read_spectrum [file join $cases plot_spectrum_bins.txt]] axis rows
    list $axis [llength $rows] [lindex $rows 12] [lindex $rows 5]
} -result {bin 31 {13 -0.50} {6 -70.00}}

test plots-3 {a spectrum in hertz is read as frequency} -body {
    lassign [plots::read_spectrum [file join $cases plot_spectrum_hertz.txt]] axis rows
    list $axis [lindex $rows 12]
} -result {frequency {2.031250e+05 -0.50}}

test plots-4 {conversion lines are read and figure lines passed over} -body {
    set rows [plots::read_conversion_log [file join $cases plot_conversion_tt.log]]
    list [llength $rows] [lindex $rows 1] [lindex $rows 4]
} -result {5 {1 486.40 1006 -0.50} {4 0.00 511 +1.00}}

foreach {number reader file message} {
    5 read_linearity      plot_linearity_garbled.txt  {*line 3: expected code dnl inl*}
    6 read_spectrum       plot_spectrum_garbled.txt   {*line 3: '2 -9O' is not two numbers}
    7 read_conversion_log plot_conversion_garbled.log {*line 2: not a conversion line*}
} {
    test plots-$number "a garbled input fails: $file" -body {
        plots::$reader [file join $cases $file]
    } -returnCodes error -match glob -result $message
}

test plots-8 {a missing input fails} -body {
    plots::read_conversion_log [file join $cases absent.log]
} -returnCodes error -match glob -result {no input at *}

test plots-9 {codes out of order fail} -body {
    set path [file join $output_folder out_of_order.txt]
    set channel [open $path w]
    puts $channel "0 0.1 0.1\n2 0.0 0.1\n1 0.0 0.1"
    close $channel
    plots::read_linearity $path
} -returnCodes error -match glob -result {*code 1 does not follow code 2}

test plots-10 {a corner given twice fails} -body {
    set log [file join $cases plot_conversion_tt.log]
    plots::conversion [file join $output_folder twice.png] run source [list tt $log tt $log]
} -returnCodes error -result {corner tt is given twice}

test plots-11 {the code error plot is drawn and names its source and run} -body {
    set output [file join $output_folder conversion.png]
    plots::conversion $output {test input} {transistors with the extracted array} \
        [list tt [file join $cases plot_conversion_tt.log] ss_cold [file join $cases plot_conversion_ss_cold.log]]
    set channel [open [file join $plots::work conversion.gp]]
    set script [read $channel]
    close $channel
    list [png_written $output] \
        [string match {*source: transistors with the extracted array, run: test input*} $script] \
        [string match {*title "ss_cold"*} $script]
} -result {1 1 1}

test plots-12 {the DNL and INL plot and the spectrum are drawn} -body {
    set linearity [file join $output_folder linearity.png]
    set spectrum [file join $output_folder spectrum.png]
    plots::linearity [file join $cases plot_linearity.txt] $linearity {test input} model
    plots::spectrum [file join $cases plot_spectrum_hertz.txt] $spectrum {test input} model
    list [png_written $linearity] [png_written $spectrum]
} -result {1 1}

test plots-13 {the command fails on a garbled input and writes no PNG} -body {
    set output [file join $output_folder garbled.png]
    set status [catch {exec tclsh [file join $::project tools plots.tcl] spectrum \
        [file join $cases plot_spectrum_garbled.txt] $output run model} message]
    list $status [file exists $output] [string match {*is not two numbers*} $message]
} -result {1 0 1}

test plots-14 {the command fails on a pair that is not CORNER=POST_LOG} -body {
    exec tclsh [file join $::project tools plots.tcl] conversion \
        [file join $output_folder bad.png] run source [file join $cases plot_conversion_tt.log]
} -returnCodes error -match glob -result {*is not CORNER=POST_LOG*}
