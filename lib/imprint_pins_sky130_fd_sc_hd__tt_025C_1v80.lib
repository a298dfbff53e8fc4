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
            capacitance : 0.006169222;
            rise_capacitance : 0.006169231;
            fall_capacitance : 0.006169214;
            rise_capacitance_range (0.006169231, 0.006169231);
            fall_capacitance_range (0.006169214, 0.006169214);
            receiver_capacitance () {
                receiver_capacitance1_rise ("scalar") { values ("0.005858957"); }
                receiver_capacitance1_fall ("scalar") { values ("0.004902108"); }
                receiver_capacitance2_rise ("scalar") { values ("0.006479505"); }
                receiver_capacitance2_fall ("scalar") { values ("0.007436319"); }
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
            capacitance : 0.001331165;
            rise_capacitance : 0.001331178;
            fall_capacitance : 0.001331151;
            rise_capacitance_range (0.001331171, 0.001331178);
            fall_capacitance_range (0.001331135, 0.001331151);
            receiver_capacitance () {
                receiver_capacitance1_rise ("scalar") { values ("0.001241611"); }
                receiver_capacitance1_fall ("scalar") { values ("0.001062359"); }
                receiver_capacitance2_rise ("scalar") { values ("0.00142355"); }
                receiver_capacitance2_fall ("scalar") { values ("0.001600809"); }
            }
        }
        pin ("TE_B") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.003209982;
            rise_capacitance : 0.003210002;
            fall_capacitance : 0.003209961;
            rise_capacitance_range (0.003186065, 0.003210002);
            fall_capacitance_range (0.003185939, 0.003209961);
            receiver_capacitance () {
                receiver_capacitance1_rise ("scalar") { values ("0.003595818"); }
                receiver_capacitance1_fall ("scalar") { values ("0.002407975"); }
                receiver_capacitance2_rise ("scalar") { values ("0.002824186"); }
                receiver_capacitance2_fall ("scalar") { values ("0.004046046"); }
            }
        }
        pin ("Z") {
            direction : output;
            function : "A";
            three_state : "TE_B";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.003051451;
            rise_capacitance : 0.003051416;
            fall_capacitance : 0.003051486;
            rise_capacitance_range (0.002588131, 0.003051416);
            fall_capacitance_range (0.002588001, 0.003051486);
            receiver_capacitance () {
                receiver_capacitance1_rise ("scalar") { values ("0.003223394"); }
                receiver_capacitance1_fall ("scalar") { values ("0.004055715"); }
                receiver_capacitance2_rise ("scalar") { values ("0.00502066"); }
                receiver_capacitance2_fall ("scalar") { values ("0.004040657"); }
            }
        }
    }
}
