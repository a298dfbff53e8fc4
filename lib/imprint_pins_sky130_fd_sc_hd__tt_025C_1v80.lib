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
            capacitance : 0.006169197;
            rise_capacitance : 0.006169253;
            fall_capacitance : 0.006169142;
            rise_capacitance_range (0.006169253, 0.006169253);
            fall_capacitance_range (0.006169142, 0.006169142);
            receiver_capacitance () {
                receiver_capacitance1_rise ("scalar") { values ("0.005732854"); }
                receiver_capacitance1_fall ("scalar") { values ("0.004899045"); }
                receiver_capacitance2_rise ("scalar") { values ("0.006605653"); }
                receiver_capacitance2_fall ("scalar") { values ("0.007439238"); }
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
            capacitance : 0.001331157;
            rise_capacitance : 0.001331167;
            fall_capacitance : 0.001331148;
            rise_capacitance_range (0.001331164, 0.001331167);
            fall_capacitance_range (0.001331145, 0.001331148);
            receiver_capacitance () {
                receiver_capacitance1_rise ("scalar") { values ("0.001229276"); }
                receiver_capacitance1_fall ("scalar") { values ("0.001061808"); }
                receiver_capacitance2_rise ("scalar") { values ("0.001433176"); }
                receiver_capacitance2_fall ("scalar") { values ("0.001601566"); }
            }
        }
        pin ("TE_B") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.003210002;
            rise_capacitance : 0.003210085;
            fall_capacitance : 0.003209919;
            rise_capacitance_range (0.00318544, 0.003210085);
            fall_capacitance_range (0.003185213, 0.003209919);
            receiver_capacitance () {
                receiver_capacitance1_rise ("scalar") { values ("0.003589281"); }
                receiver_capacitance1_fall ("scalar") { values ("0.002407399"); }
                receiver_capacitance2_rise ("scalar") { values ("0.002830889"); }
                receiver_capacitance2_fall ("scalar") { values ("0.004050977"); }
            }
        }
        pin ("Z") {
            direction : output;
            function : "A";
            three_state : "TE_B";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.003051488;
            rise_capacitance : 0.003051294;
            fall_capacitance : 0.003051682;
            rise_capacitance_range (0.002588104, 0.003051294);
            fall_capacitance_range (0.002587813, 0.003051682);
            receiver_capacitance () {
                receiver_capacitance1_rise ("scalar") { values ("0.003237135"); }
                receiver_capacitance1_fall ("scalar") { values ("0.004116445"); }
                receiver_capacitance2_rise ("scalar") { values ("0.005024089"); }
                receiver_capacitance2_fall ("scalar") { values ("0.004079487"); }
            }
        }
    }
}
