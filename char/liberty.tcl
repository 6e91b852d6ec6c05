# char/liberty.tcl -- write the characterised cells as a Liberty file in the
# style of the kit's sky130_fd_sc_hd__<corner>.lib (same units, thresholds,
# templates, pg_pin layout, ten-decimal numbers).

proc ch::lq {s} { return "\"$s\"" }
proc ch::lrow {l} { return "\"[join [lmap x $l {ch::fmt $x}] {, }]\"" }

# table group text: name template idx1 idx2 rows, at indent ind
proc ch::ltable {ind name tmpl idx1 idx2 rows} {
    set t "$ind$name (\"$tmpl\") \{\n"
    append t "$ind    index_1([ch::lrow $idx1]);\n"
    if {$idx2 ne ""} { append t "$ind    index_2([ch::lrow $idx2]);\n" }
    set rl [lmap r $rows {ch::lrow $r}]
    if {[llength $rl] == 1} {
        append t "$ind    values([lindex $rl 0]);\n"
    } else {
        append t "$ind    values([join $rl ", \\\n$ind        "]);\n"
    }
    append t "$ind\}\n"
    return $t
}

proc ch::lib_header {name corner} {
    set cn [ch::corner $corner]
    set vdd [format %.10f [dict get $cn vdd]]
    set T [format %.9f [dict get $cn temp]]
    set sl [ch::lrow $::ch::slews]
    set seven "\"1, 2, 3, 4, 5, 6, 7\""
    set h ""
    append h "library (\"$name\") \{\n"
    append h "    define(violation_delay_degrade_pct,timing,string);\n"
    append h "    technology(\"cmos\");\n"
    append h "    delay_model : \"table_lookup\";\n"
    append h "    bus_naming_style : \"%s\[%d\]\";\n"
    append h "    time_unit : \"1ns\";\n"
    append h "    voltage_unit : \"1V\";\n"
    append h "    leakage_power_unit : \"1nW\";\n"
    append h "    current_unit : \"1mA\";\n"
    append h "    pulling_resistance_unit : \"1kohm\";\n"
    append h "    capacitive_load_unit(1.0000000000, \"pf\");\n"
    append h "    revision : 1.0000000000;\n"
    append h "    default_cell_leakage_power : 0.0000000000;\n"
    append h "    default_fanout_load : 1.0000000000;\n"
    append h "    default_inout_pin_cap : 0.0000000000;\n"
    append h "    default_input_pin_cap : 0.0000000000;\n"
    append h "    default_max_transition : 1.5000000000;\n"
    append h "    default_output_pin_cap : 0.0000000000;\n"
    append h "    default_leakage_power_density : 0.0000000000;\n"
    append h "    default_operating_conditions : \"$corner\";\n"
    append h "    operating_conditions (\"$corner\") \{\n"
    append h "        voltage : $vdd;\n"
    append h "        process : 1.0000000000;\n"
    append h "        temperature : $T;\n"
    append h "        tree_type : \"balanced_tree\";\n"
    append h "    \}\n"
    append h "    power_lut_template (\"power_inputs_1\") \{\n        variable_1 : \"input_transition_time\";\n        index_1($seven);\n    \}\n"
    append h "    power_lut_template (\"power_outputs_1\") \{\n        variable_1 : \"input_transition_time\";\n        variable_2 : \"total_output_net_capacitance\";\n        index_1($seven);\n        index_2($seven);\n    \}\n"
    append h "    lu_table_template (\"constraint_3_0_1\") \{\n        variable_1 : \"related_pin_transition\";\n        index_1(\"1, 2, 3\");\n    \}\n"
    append h "    lu_table_template (\"del_1_7_7\") \{\n        variable_1 : \"input_net_transition\";\n        variable_2 : \"total_output_net_capacitance\";\n        index_1($seven);\n        index_2($seven);\n    \}\n"
    append h "    lu_table_template (\"vio_3_3_1\") \{\n        variable_1 : \"related_pin_transition\";\n        variable_2 : \"constrained_pin_transition\";\n        index_1(\"1, 2, 3\");\n        index_2(\"1, 2, 3\");\n    \}\n"
    append h "    voltage_map(\"VGND\", 0.0000000000);\n"
    append h "    voltage_map(\"VNB\", 0.0000000000);\n"
    append h "    voltage_map(\"VPB\", $vdd);\n"
    append h "    voltage_map(\"VPWR\", $vdd);\n"
    append h "    in_place_swap_mode : \"match_footprint\";\n"
    append h "    input_threshold_pct_fall : 50.000000000;\n"
    append h "    input_threshold_pct_rise : 50.000000000;\n"
    append h "    nom_process : 1.0000000000;\n"
    append h "    nom_temperature : $T;\n"
    append h "    nom_voltage : $vdd;\n"
    append h "    output_threshold_pct_fall : 50.000000000;\n"
    append h "    output_threshold_pct_rise : 50.000000000;\n"
    append h "    slew_derate_from_library : 1.0000000000;\n"
    append h "    slew_lower_threshold_pct_fall : 20.000000000;\n"
    append h "    slew_lower_threshold_pct_rise : 20.000000000;\n"
    append h "    slew_upper_threshold_pct_fall : 80.000000000;\n"
    append h "    slew_upper_threshold_pct_rise : 80.000000000;\n"
    return $h
}

proc ch::lib_pgpins {pg} {
    set t ""
    set bias [expr {"VPB" in $pg && "VNB" in $pg}]
    foreach p [lsort $pg] {
        append t "        pg_pin (\"$p\") \{\n"
        switch $p {
            VGND { append t "            pg_type : \"primary_ground\";\n"; if {$bias} { append t "            related_bias_pin : \"VNB\";\n" } }
            VPWR { append t "            pg_type : \"primary_power\";\n"; if {$bias} { append t "            related_bias_pin : \"VPB\";\n" } }
            VNB  { append t "            pg_type : \"pwell\";\n            physical_connection : \"device_layer\";\n" }
            VPB  { append t "            pg_type : \"nwell\";\n            physical_connection : \"device_layer\";\n" }
        }
        append t "            voltage_name : \"$p\";\n"
        append t "        \}\n"
    }
    return $t
}

proc ch::lib_leak {res} {
    set t ""
    set vals {}
    foreach l [dict get $res leak] {
        lassign $l when v
        lappend vals $v
        if {$when ne ""} {
            append t "        leakage_power () \{\n            value : [ch::fmt $v];\n            when : \"$when\";\n        \}\n"
        }
    }
    return [list $t [ch::mean $vals]]
}

proc ch::lib_inpin {p caps {extra ""}} {
    set r [dict get $caps rise] ; set f [dict get $caps fall]
    set t "        pin (\"$p\") \{\n"
    append t "            capacitance : [ch::fmt [expr {([ch::rnd $r] + [ch::rnd $f]) / 2.0}]];\n"
    append t "            clock : \"false\";\n"
    append t "            direction : \"input\";\n"
    append t "            fall_capacitance : [ch::fmt $f];\n"
    append t $extra
    append t "            max_transition : 1.5000000000;\n"
    append t "            related_ground_pin : \"VGND\";\n"
    append t "            related_power_pin : \"VPWR\";\n"
    append t "            rise_capacitance : [ch::fmt $r];\n"
    append t "        \}\n"
    return $t
}

proc ch::lib_cell {cell res area footprint pg} {
    set kind [dict get $res kind]
    set t "\n    cell (\"$cell\") \{\n"
    lassign [ch::lib_leak $res] lt lmean
    append t $lt
    append t "        area : [format %.10f $area];\n"
    append t "        cell_footprint : \"$footprint\";\n"
    append t "        cell_leakage_power : [ch::fmt $lmean];\n"
    if {$kind in {tap fill}} {
        append t "        dont_touch : true;\n        dont_use : true;\n"
    }
    if {$kind eq "seq"} { append t [ch::lib_seq_ff $res] }
    append t [ch::lib_pgpins $pg]
    switch $kind {
        comb { append t [ch::lib_comb_pins $res] }
        tie {
            dict for {o d} [dict get $res outs] {
                append t "        pin (\"$o\") \{\n"
                append t "            direction : \"output\";\n"
                append t "            function : \"[dict get $d func]\";\n"
                append t "            max_capacitance : [ch::fmt [dict get $d cmax]];\n"
                append t "            max_transition : [ch::fmt [dict get $d maxtran]];\n"
                append t "            power_down_function : \"[expr {[dict get $d func] ? "!VPWR" : "VGND"}]\";\n"
                append t "            related_ground_pin : \"VGND\";\n"
                append t "            related_power_pin : \"VPWR\";\n"
                append t "        \}\n"
            }
        }
        seq { append t [ch::lib_seq_pins $res] }
    }
    append t "    \}\n"
    return $t
}

proc ch::lib_comb_pins {res} {
    set t ""
    foreach p [lsort [dict keys [dict get $res pins]]] { append t [ch::lib_inpin $p [dict get $res pins $p]] }
    foreach o [lsort [dict keys [dict get $res outs]]] { append t [ch::lib_comb_out $o [dict get $res outs $o]] }
    return $t
}
# one combinational output pin (also the 'comb' outputs of a sequential cell)
proc ch::lib_comb_out {o od} {
    set sl $::ch::slews
    set t ""
    set idx2 [dict get $od idx2]
    append t "        pin (\"$o\") \{\n"
    append t "            direction : \"output\";\n"
    append t "            function : \"[dict get $od func]\";\n"
    foreach p [lsort [dict keys [dict get $od power]]] {
        append t "            internal_power () \{\n"
        append t [ch::ltable "                " fall_power power_outputs_1 $sl $idx2 [dict get $od power $p fall_power]]
        append t "                related_pin : \"$p\";\n"
        append t [ch::ltable "                " rise_power power_outputs_1 $sl $idx2 [dict get $od power $p rise_power]]
        append t "            \}\n"
    }
    set mt 0
    foreach a [dict get $od arcs] {
        foreach tb {rise_transition fall_transition} {
            foreach r [dict get $a tables $tb] { foreach x $r { if {[ch::rnd $x] > $mt} { set mt [ch::rnd $x] } } }
        }
    }
    append t "            max_capacitance : [ch::fmt [lindex $idx2 end]];\n"
    append t "            max_transition : [ch::fmt $mt];\n"
    append t "            power_down_function : \"(!VPWR + VGND)\";\n"
    append t "            related_ground_pin : \"VGND\";\n"
    append t "            related_power_pin : \"VPWR\";\n"
    foreach a [lsort -command ch::arc_cmp [dict get $od arcs]] {
        append t [ch::lib_timing $a $idx2 combinational]
    }
    append t "        \}\n"
    return $t
}
proc ch::arc_cmp {a b} {
    set ka [list [dict get $a related] [ch::when [dict get $a when]]]
    set kb [list [dict get $b related] [ch::when [dict get $b when]]]
    return [string compare $ka $kb]
}

# one delay timing group; tables present in the arc are written
proc ch::lib_timing {a idx2 type} {
    set sl $::ch::slews
    set t "            timing () \{\n"
    foreach tb {cell_fall cell_rise fall_transition} {
        if {[dict exists $a tables $tb]} { append t [ch::ltable "                " $tb del_1_7_7 $sl $idx2 [dict get $a tables $tb]] }
    }
    append t "                related_pin : \"[dict get $a related]\";\n"
    if {[dict exists $a tables rise_transition]} {
        append t [ch::ltable "                " rise_transition del_1_7_7 $sl $idx2 [dict get $a tables rise_transition]]
    }
    if {[dict get $a when] ne ""} {
        append t "                sdf_cond : \"[ch::sdfcond [dict get $a when]]\";\n"
    }
    append t "                timing_sense : \"[dict get $a sense]\";\n"
    append t "                timing_type : \"$type\";\n"
    if {[dict get $a when] ne ""} {
        append t "                when : \"[ch::when [dict get $a when]]\";\n"
    }
    append t "            \}\n"
    return $t
}

# write the whole library: cells = list of {cell res area footprint pgpins}
proc ch::lib_write {file name corner cells} {
    set t [ch::lib_header $name $corner]
    foreach c $cells {
        lassign $c cell res area footprint pg
        append t [ch::lib_cell $cell $res $area $footprint $pg]
    }
    append t "\}\n"
    set tmp $file.tmp
    ch::write $tmp $t
    file rename -force $tmp $file
}
