set results $::env(ROLID_RESULTS)
set lib_dir $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

define_corners slow fast typ
read_liberty -corner slow $lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib
read_liberty -corner typ $lib_dir/sg13g2_stdcell_typ_1p20V_25C.lib

read_db $results/6_final.odb
read_sdc $::env(ROLID_ROOT)/flow/constraint.sdc
set_propagated_clock [all_clocks]
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
read_spef -corner typ $results/6_final.spef

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# every path constrained, nothing left out
if {![check_setup -verbose]} {
    puts "error: check_setup found unconstrained or unclocked paths"
    exit 1
}

foreach scene {slow fast} {
    report_checks -path_delay max -scenes $scene -format full_clock_expanded -digits 3
    report_checks -path_delay min -scenes $scene -format full_clock_expanded -digits 3
    foreach {check side} {setup max hold min} {
        set slack [sta::worst_slack -$side -scene $scene]
        puts "rolid_slack $check $scene [format %.4f $slack]"
    }
}

# sel after the falling clk at each library, for the transistor benches
set sel_ports [get_ports {sel_a[*] sel_b[*]}]
foreach scene {typ slow fast} {
    foreach side {max min} {
        report_checks -path_delay $side -scenes $scene -to $sel_ports \
            -format full_clock_expanded -digits 3
    }
}

# latest sel at the slow library after the falling clk at the clk port, a line a port
set clk [get_clocks clk]
set fall_time [sta::time_sta_ui [lindex [$clk waveform] 1]]
foreach port [get_ports {sel_a[*] sel_b[*]}] {
    set name [get_full_name $port]
    if {[llength [find_timing_paths -path_delay max -scenes slow -rise_from $clk -to $port]]} {
        puts "error: $name is launched by the rising clk"
        exit 1
    }
    set latest {}
    foreach side {max_rise max_fall} {
        set ends [find_timing_paths -path_delay $side -scenes slow -fall_from $clk -to $port]
        if {[llength $ends] != 1} {
            puts "error: no $side path to $name from the falling clk"
            exit 1
        }
        lappend latest [sta::time_sta_ui [[lindex $ends 0] data_arrival_time]]
    }
    set arrival [expr {max([lindex $latest 0], [lindex $latest 1]) - $fall_time}]
    puts "rolid_sel_arrival slow $name [format %.4f $arrival]"
}
