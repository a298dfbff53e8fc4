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
            capacitance : 0.006168717;
            rise_capacitance : 0.006168266;
            fall_capacitance : 0.006169169;
            rise_capacitance_range (0.006168266, 0.006168266);
            fall_capacitance_range (0.006169169, 0.006169169);
            receiver_capacitance () {
                receiver_capacitance1_rise ("scalar") { values ("0.005781178"); }
                receiver_capacitance1_fall ("scalar") { values ("0.005008072"); }
                receiver_capacitance2_rise ("scalar") { values ("0.006555354"); }
                receiver_capacitance2_fall ("scalar") { values ("0.007330266"); }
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
            capacitance : 0.001331058;
            rise_capacitance : 0.001330959;
            fall_capacitance : 0.001331158;
            rise_capacitance_range (0.001330955, 0.001330959);
            fall_capacitance_range (0.001331137, 0.001331158);
            receiver_capacitance () {
                receiver_capacitance1_rise ("scalar") { values ("0.001260988"); }
                receiver_capacitance1_fall ("scalar") { values ("0.001068319"); }
                receiver_capacitance2_rise ("scalar") { values ("0.001409146"); }
                receiver_capacitance2_fall ("scalar") { values ("0.001594855"); }
            }
        }
        pin ("TE_B") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.003211323;
            rise_capacitance : 0.003211041;
            fall_capacitance : 0.003211606;
            rise_capacitance_range (0.003186054, 0.003211041);
            fall_capacitance_range (0.003186304, 0.003211606);
            receiver_capacitance () {
                receiver_capacitance1_rise ("scalar") { values ("0.003609495"); }
                receiver_capacitance1_fall ("scalar") { values ("0.002429712"); }
                receiver_capacitance2_rise ("scalar") { values ("0.002812587"); }
                receiver_capacitance2_fall ("scalar") { values ("0.004000888"); }
            }
        }
        pin ("Z") {
            direction : output;
            function : "A";
            three_state : "TE_B";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.003051454;
            rise_capacitance : 0.003051341;
            fall_capacitance : 0.003051567;
            rise_capacitance_range (0.002587713, 0.003051341);
            fall_capacitance_range (0.002588064, 0.003051567);
            receiver_capacitance () {
                receiver_capacitance1_rise ("scalar") { values ("0.003212877"); }
                receiver_capacitance1_fall ("scalar") { values ("0.003988344"); }
                receiver_capacitance2_rise ("scalar") { values ("0.005010311"); }
                receiver_capacitance2_fall ("scalar") { values ("0.003902859"); }
            }
        }
    }
}
