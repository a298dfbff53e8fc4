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
            capacitance : 0.006169179;
            rise_capacitance : 0.006169185;
            fall_capacitance : 0.006169173;
            rise_capacitance_range (0.006169185, 0.006169185);
            fall_capacitance_range (0.006169173, 0.006169173);
            receiver_capacitance () {
                receiver_capacitance1_rise ("scalar") { values ("0.005732837"); }
                receiver_capacitance1_fall ("scalar") { values ("0.004899119"); }
                receiver_capacitance2_rise ("scalar") { values ("0.006605532"); }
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
            rise_capacitance : 0.003070616;
            fall_capacitance : 0.003070728;
            rise_capacitance_range (0.002601641, 0.003070616);
            fall_capacitance_range (0.002601492, 0.003070728);
            receiver_capacitance () {
                receiver_capacitance1_rise ("scalar") { values ("0.003236983"); }
                receiver_capacitance1_fall ("scalar") { values ("0.00411599"); }
                receiver_capacitance2_rise ("scalar") { values ("0.001966299"); }
                receiver_capacitance2_fall ("scalar") { values ("0.002025465"); }
            }
        }
    }
}
