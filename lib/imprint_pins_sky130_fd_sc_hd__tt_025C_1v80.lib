/* written by imprint-pins: imprint-pins run configs/ci.toml (run ci); measured pin capacitance, no timing tables yet */
library ("imprint_pins_sky130_fd_sc_hd_tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    default_max_transition : 1.5;
    default_fanout_load : 1;
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        temperature : 25;
        voltage : 1.8;
        tree_type : "balanced_tree";
    }
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VPWR", 1.8);

    cell ("sky130_fd_sc_hd__buf_8") {
        area : 15.0144;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("A") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.006169175;
            rise_capacitance : 0.006169177;
            fall_capacitance : 0.006169173;
            rise_capacitance_range (0.006169177, 0.006169177);
            fall_capacitance_range (0.006169173, 0.006169173);
            receiver_capacitance () {
                receiver_capacitance1_rise ("scalar") { values ("0.005732796"); }
                receiver_capacitance1_fall ("scalar") { values ("0.004899119"); }
                receiver_capacitance2_rise ("scalar") { values ("0.006605559"); }
                receiver_capacitance2_fall ("scalar") { values ("0.007439226"); }
            }
        }
        pin ("X") {
            direction : output;
            function : "A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }

    cell ("sky130_fd_sc_hd__ebufn_2") {
        area : 11.2608;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("A") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.001331167;
            rise_capacitance : 0.001331165;
            fall_capacitance : 0.001331168;
            rise_capacitance_range (0.001331163, 0.001331165);
            fall_capacitance_range (0.001331159, 0.001331168);
            receiver_capacitance () {
                receiver_capacitance1_rise ("scalar") { values ("0.001229281"); }
                receiver_capacitance1_fall ("scalar") { values ("0.001061837"); }
                receiver_capacitance2_rise ("scalar") { values ("0.00143305"); }
                receiver_capacitance2_fall ("scalar") { values ("0.001600498"); }
            }
        }
        pin ("TE_B") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.003210516;
            rise_capacitance : 0.003210521;
            fall_capacitance : 0.00321051;
            rise_capacitance_range (0.003188192, 0.003210521);
            fall_capacitance_range (0.003188127, 0.00321051);
            receiver_capacitance () {
                receiver_capacitance1_rise ("scalar") { values ("0.003589258"); }
                receiver_capacitance1_fall ("scalar") { values ("0.002404631"); }
                receiver_capacitance2_rise ("scalar") { values ("0.002831784"); }
                receiver_capacitance2_fall ("scalar") { values ("0.00401639"); }
            }
        }
        pin ("Z") {
            direction : output;
            function : "A";
            three_state : "TE_B";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.003070672;
            rise_capacitance : 0.003070615;
            fall_capacitance : 0.003070728;
            rise_capacitance_range (0.002601641, 0.003070615);
            fall_capacitance_range (0.002601492, 0.003070728);
            receiver_capacitance () {
                receiver_capacitance1_rise ("scalar") { values ("0.003236983"); }
                receiver_capacitance1_fall ("scalar") { values ("0.00411599"); }
                receiver_capacitance2_rise ("scalar") { values ("0.001966299"); }
                receiver_capacitance2_fall ("scalar") { values ("0.002025465"); }
            }
        }
    }

    cell ("sky130_fd_sc_hd__mux2i_1") {
        area : 10.0096;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("A0") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002056389;
            rise_capacitance : 0.002056384;
            fall_capacitance : 0.002056394;
            rise_capacitance_range (0.001262837, 0.002056384);
            fall_capacitance_range (0.001262862, 0.002056394);
            receiver_capacitance () {
                receiver_capacitance1_rise ("scalar") { values ("0.001853379"); }
                receiver_capacitance1_fall ("scalar") { values ("0.001600101"); }
                receiver_capacitance2_rise ("scalar") { values ("0.002259389"); }
                receiver_capacitance2_fall ("scalar") { values ("0.002512667"); }
            }
        }
        pin ("A1") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002056389;
            rise_capacitance : 0.002056384;
            fall_capacitance : 0.002056394;
            rise_capacitance_range (0.001262827, 0.002056384);
            fall_capacitance_range (0.001262853, 0.002056394);
            receiver_capacitance () {
                receiver_capacitance1_rise ("scalar") { values ("0.001853632"); }
                receiver_capacitance1_fall ("scalar") { values ("0.001600034"); }
                receiver_capacitance2_rise ("scalar") { values ("0.002259136"); }
                receiver_capacitance2_fall ("scalar") { values ("0.002512735"); }
            }
        }
        pin ("S") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.004031983;
            rise_capacitance : 0.004031982;
            fall_capacitance : 0.004031983;
            rise_capacitance_range (0.003830985, 0.004031982);
            fall_capacitance_range (0.003830978, 0.004031983);
            receiver_capacitance () {
                receiver_capacitance1_rise ("scalar") { values ("0.003821791"); }
                receiver_capacitance1_fall ("scalar") { values ("0.003277937"); }
                receiver_capacitance2_rise ("scalar") { values ("0.004242173"); }
                receiver_capacitance2_fall ("scalar") { values ("0.004427071"); }
            }
        }
        pin ("Y") {
            direction : output;
            function : "(!A0&!S) | (!A1&S)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }

    cell ("sky130_fd_sc_hd__a222oi_1") {
        area : 10.0096;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("A1") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002009888;
            rise_capacitance : 0.002009897;
            fall_capacitance : 0.00200988;
            rise_capacitance_range (0.001452002, 0.002009897);
            fall_capacitance_range (0.001453887, 0.00200988);
            receiver_capacitance () {
                receiver_capacitance1_rise ("scalar") { values ("0.001914773"); }
                receiver_capacitance1_fall ("scalar") { values ("0.001667576"); }
                receiver_capacitance2_rise ("scalar") { values ("0.001694438"); }
                receiver_capacitance2_fall ("scalar") { values ("0.001941643"); }
            }
        }
        pin ("A2") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.001958184;
            rise_capacitance : 0.001958201;
            fall_capacitance : 0.001958166;
            rise_capacitance_range (0.001782984, 0.001958201);
            fall_capacitance_range (0.001782995, 0.001958166);
            receiver_capacitance () {
                receiver_capacitance1_rise ("scalar") { values ("0.001916606"); }
                receiver_capacitance1_fall ("scalar") { values ("0.001671566"); }
                receiver_capacitance2_rise ("scalar") { values ("0.001692605"); }
                receiver_capacitance2_fall ("scalar") { values ("0.001937654"); }
            }
        }
        pin ("B1") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002012956;
            rise_capacitance : 0.00201296;
            fall_capacitance : 0.002012952;
            rise_capacitance_range (0.00125364, 0.00201296);
            fall_capacitance_range (0.001253363, 0.002012952);
            receiver_capacitance () {
                receiver_capacitance1_rise ("scalar") { values ("0.001870159"); }
                receiver_capacitance1_fall ("scalar") { values ("0.001785245"); }
                receiver_capacitance2_rise ("scalar") { values ("0.001719326"); }
                receiver_capacitance2_fall ("scalar") { values ("0.001645238"); }
            }
        }
        pin ("B2") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00196125;
            rise_capacitance : 0.001961256;
            fall_capacitance : 0.001961243;
            rise_capacitance_range (0.001254749, 0.001961256);
            fall_capacitance_range (0.001254474, 0.001961243);
            receiver_capacitance () {
                receiver_capacitance1_rise ("scalar") { values ("0.001880648"); }
                receiver_capacitance1_fall ("scalar") { values ("0.001796542"); }
                receiver_capacitance2_rise ("scalar") { values ("0.002041864"); }
                receiver_capacitance2_fall ("scalar") { values ("0.001635025"); }
            }
        }
        pin ("C1") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002041312;
            rise_capacitance : 0.002041315;
            fall_capacitance : 0.00204131;
            rise_capacitance_range (0.001256768, 0.002041315);
            fall_capacitance_range (0.001256673, 0.00204131);
            receiver_capacitance () {
                receiver_capacitance1_rise ("scalar") { values ("0.001835803"); }
                receiver_capacitance1_fall ("scalar") { values ("0.001587891"); }
                receiver_capacitance2_rise ("scalar") { values ("0.002246826"); }
                receiver_capacitance2_fall ("scalar") { values ("0.002494712"); }
            }
        }
        pin ("C2") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.001989606;
            rise_capacitance : 0.001989611;
            fall_capacitance : 0.001989601;
            rise_capacitance_range (0.001258025, 0.001989611);
            fall_capacitance_range (0.001257931, 0.001989601);
            receiver_capacitance () {
                receiver_capacitance1_rise ("scalar") { values ("0.001829597"); }
                receiver_capacitance1_fall ("scalar") { values ("0.001621684"); }
                receiver_capacitance2_rise ("scalar") { values ("0.002149625"); }
                receiver_capacitance2_fall ("scalar") { values ("0.00194604"); }
            }
        }
        pin ("Y") {
            direction : output;
            function : "(!A1&!B1&!C1) | (!A1&!B1&!C2) | (!A1&!B2&!C1) | (!A2&!B1&!C1) | (!A1&!B2&!C2) | (!A2&!B1&!C2) | (!A2&!B2&!C1) | (!A2&!B2&!C2)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }

    cell ("sky130_fd_sc_hd__sdfxtp_1") {
        area : 26.2752;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "(D&!SCE) | (SCD&SCE)";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("CLK") {
            direction : input;
            clock : true;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.001331166;
            rise_capacitance : 0.001331167;
            fall_capacitance : 0.001331166;
            rise_capacitance_range (0.001331166, 0.001331167);
            fall_capacitance_range (0.001331165, 0.001331166);
            receiver_capacitance () {
                receiver_capacitance1_rise ("scalar") { values ("0.001229025"); }
                receiver_capacitance1_fall ("scalar") { values ("0.001061263"); }
                receiver_capacitance2_rise ("scalar") { values ("0.001433306"); }
                receiver_capacitance2_fall ("scalar") { values ("0.001601069"); }
            }
        }
        pin ("D") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.001331165;
            rise_capacitance : 0.001331165;
            fall_capacitance : 0.001331165;
            rise_capacitance_range (0.0008091034, 0.001331165);
            fall_capacitance_range (0.0008091056, 0.001331165);
            receiver_capacitance () {
                receiver_capacitance1_rise ("scalar") { values ("0.001193529"); }
                receiver_capacitance1_fall ("scalar") { values ("0.001039893"); }
                receiver_capacitance2_rise ("scalar") { values ("0.001468787"); }
                receiver_capacitance2_fall ("scalar") { values ("0.001622422"); }
            }
        }
        pin ("SCD") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.001278162;
            rise_capacitance : 0.001278163;
            fall_capacitance : 0.001278162;
            rise_capacitance_range (0.001149967, 0.001278163);
            fall_capacitance_range (0.001149966, 0.001278162);
            receiver_capacitance () {
                receiver_capacitance1_rise ("scalar") { values ("0.001228093"); }
                receiver_capacitance1_fall ("scalar") { values ("0.001052742"); }
                receiver_capacitance2_rise ("scalar") { values ("0.001328168"); }
                receiver_capacitance2_fall ("scalar") { values ("0.001248166"); }
            }
        }
        pin ("SCE") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002644628;
            rise_capacitance : 0.002644628;
            fall_capacitance : 0.002644629;
            rise_capacitance_range (0.00216302, 0.002644628);
            fall_capacitance_range (0.002163186, 0.002644629);
            receiver_capacitance () {
                receiver_capacitance1_rise ("scalar") { values ("0.002456227"); }
                receiver_capacitance1_fall ("scalar") { values ("0.002107993"); }
                receiver_capacitance2_rise ("scalar") { values ("0.002540836"); }
                receiver_capacitance2_fall ("scalar") { values ("0.00288907"); }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }
}
