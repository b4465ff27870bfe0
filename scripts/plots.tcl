# Datasheet plots from the logs of one whole signoff run of signoff/sinzero.toml.
# Usage: tclsh scripts/plots.tcl RUN_FOLDER OUT_FOLDER

proc fail {message} {
    puts "error: $message"
    exit 1
}

proc read_text {path} {
    if {![file exists $path]} {fail "$path does not exist"}
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

proc write_text {path text} {
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}

proc figure {text name} {
    set value ""
    foreach line [split $text \n] {
        if {[regexp "^\\s*$name\\s*=\\s*(\\S+)" $line -> number]} {set value $number}
    }
    if {![string is double -strict $value]} {fail "no $name in the log"}
    return $value
}

proc gnuplot {script} {
    if {[catch {exec gnuplot << $script 2>@1} message]} {fail "gnuplot: $message"}
}

if {[llength $argv] != 2} {fail "usage: tclsh scripts/plots.tcl RUN_FOLDER OUT_FOLDER"}
lassign $argv run out
set spec [file join $run spec]
set stamp [file join $run .. commit]
if {![file exists $stamp]} {fail "$stamp is missing, so the plots cannot name their run"}
set commit [string trim [read_text $stamp]]
set data [file join $run plots]
file mkdir $data $out
set corners {tt slow fast}
set style "set terminal pngcairo size 640,420 font ',10'\nset grid\nset key left top\n"

# THRESHOLD AGAINST CODE
set lines {}
foreach corner $corners {
    foreach range {0 1} bench {dac_fine dac_coarse} {
        set text [read_text [file join $spec $bench $corner run.log]]
        set rows ""
        set count 0
        foreach line [split $text \n] {
            if {[regexp {^code (\d+) range (\d) trip (\S+) mV} $line -> code bit trip] && $bit == $range} {
                append rows "$code $trip\n"
                incr count
            }
        }
        if {$count != 64} {fail "the $bench log at $corner gives $count codes in range $range"}
        set path [file join $data threshold_${corner}_$range.dat]
        write_text $path $rows
        set name [lindex {fine coarse} $range]
        lappend lines "'$path' with linespoints pointsize 0.4 title '$name, $corner'"
    }
}
gnuplot "$style
set output '[file join $out threshold_codes.png]'
set title 'Threshold against DAC code, extracted core (run of $commit)'
set xlabel 'code'
set ylabel 'threshold at the input (mV)'
set xrange \[0:63\]
plot [join $lines ,]
"

# OFFSET HISTOGRAM
set values {}
foreach folder [glob -nocomplain -directory [file join $spec offset] fast_sample_*] {
    lappend values [figure [read_text [file join $folder run.log]] residual_mv]
}
if {[llength $values] != 30} {fail "[llength $values] offset samples at fast, not 30"}
set rows ""
foreach value $values {append rows "$value\n"}
set path [file join $data offset_fast.dat]
write_text $path $rows
set mean [expr {[tcl::mathop::+ {*}$values]/30.0}]
set sum 0.0
foreach value $values {set sum [expr {$sum + ($value - $mean)**2}]}
set sigma [expr {sqrt($sum/29.0)}]
gnuplot "$style
set output '[file join $out offset_histogram.png]'
set title sprintf('Residual offset, 30 samples at fast, sigma %.3f mV (run of $commit)', $sigma)
set xlabel 'residual input offset (mV)'
set ylabel 'samples'
set style fill solid 0.5
binwidth = 0.05
bin(x) = binwidth*floor(x/binwidth) + binwidth/2
set boxwidth binwidth
plot '$path' using (bin(\$1)):(1.0) smooth frequency with boxes notitle
"

# NOISE TERMS
set rows ""
set index 0
foreach corner $corners {
    set text [read_text [file join $spec noise $corner run.log]]
    append rows "$index $corner"
    foreach name {amplify_uv stored_c1_uv stored_c2_uv stored_c3_uv stored_c4_uv input_uvrms} {
        append rows " [figure $text $name]"
    }
    append rows "\n"
    incr index
}
set path [file join $data noise.dat]
write_text $path $rows
gnuplot "$style
set output '[file join $out noise_terms.png]'
set title 'Input-referred noise terms, estimate from .noise, extracted core (run of $commit)'
set ylabel 'uV rms at the input'
set style data histograms
set style histogram cluster gap 1
set style fill solid 0.6
set key outside right
set yrange \[0:*\]
plot '$path' using 3:xtic(2) title 'amplify', '' using 4 title 'held on C1', \
     '' using 5 title 'held on C2', '' using 6 title 'held on C3', '' using 7 title 'held on C4', \
     '' using 8 title 'total'
"

# CALIBRATION ERROR AGAINST OFFSET
set lines {}
foreach corner $corners {
    set folder [file join $spec calibration $corner]
    set lsb ""
    foreach line [split [read_text [file join $folder model.params]] \n] {
        if {[regexp {^lsb_fine_mv\s+(\S+)$} [string trim $line] -> lsb]} break
    }
    if {![string is double -strict $lsb] || $lsb <= 0} {fail "no fine LSB in the calibration run at $corner"}
    set rows ""
    set count 0
    foreach line [split [read_text [file join $folder command.log]] \n] {
        if {[regexp {^offset_mv = (\S+) code = \S+ threshold_mv = (\S+) residual_mv = (\S+)} $line -> offset threshold residual]} {
            append rows "$offset [expr {($threshold - $residual)/$lsb}]\n"
            incr count
        }
    }
    if {$count != 31} {fail "the calibration log at $corner gives $count offsets, not 31"}
    set path [file join $data calibration_$corner.dat]
    write_text $path $rows
    lappend lines "'$path' with linespoints pointsize 0.5 title '$corner'"
}
gnuplot "$style
set output '[file join $out calibration_error.png]'
set title 'Start-up calibration error, model with block-run parameters (run of $commit)'
set xlabel 'added input offset (mV)'
set ylabel 'found threshold less true offset (fine LSB)'
set key outside right
set yrange \[-1.2:1.2\]
plot [join $lines ,], 1 with lines dashtype 2 linecolor 'black' notitle, -1 with lines dashtype 2 linecolor 'black' notitle
"
puts "plots written to $out from the run of $commit"
