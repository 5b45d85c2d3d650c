/* rolv_tt_025C_0v50.lib : ROLV cells at tt, 25 C, 0.5 V */
/* Made-up INV_1 figures for tests/test_datasheet.py, written with rolv.liberty. */
library ("rolv_tt_025C_0v50") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 0.5;
    default_operating_conditions : "tt_025C_0v50";
    operating_conditions ("tt_025C_0v50") {
        process : 1;
        temperature : 25;
        voltage : 0.5;
        tree_type : "balanced_tree";
    }
    voltage_map ("VPWR", 0.5);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 0.5);
    voltage_map ("VNB", 0);
    input_threshold_pct_rise : 50;
    output_threshold_pct_rise : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    input_threshold_pct_fall : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    default_cell_leakage_power : 0;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    default_inout_pin_cap : 0;
    default_fanout_load : 1;
    lu_table_template ("delay_3x3") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    power_lut_template ("energy_3x3") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }

    cell ("INV_1") {
        area : 5.6304;
        cell_leakage_power : 0.002285;
        leakage_power () {
            value : 0.00017;
            when : "!A";
        }
        leakage_power () {
            value : 0.0044;
            when : "A";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : input;
            capacitance : 0.002585;
            rise_capacitance : 0.00258;
            fall_capacitance : 0.00259;
            max_transition : 40;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            max_capacitance : 0.032;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_3x3") {
                    index_1("10, 20, 40");
                    index_2("0.0005, 0.004, 0.032");
                    values("40, 44, 48", \
                           "80, 84, 88", \
                           "120, 124, 128");
                }
                rise_transition ("delay_3x3") {
                    index_1("10, 20, 40");
                    index_2("0.0005, 0.004, 0.032");
                    values("15, 16, 17", \
                           "25, 26, 27", \
                           "35, 36, 37");
                }
                cell_fall ("delay_3x3") {
                    index_1("10, 20, 40");
                    index_2("0.0005, 0.004, 0.032");
                    values("35, 38.5, 42", \
                           "70, 73.5, 77", \
                           "105, 108.5, 112");
                }
                fall_transition ("delay_3x3") {
                    index_1("10, 20, 40");
                    index_2("0.0005, 0.004, 0.032");
                    values("12, 13, 14", \
                           "22, 23, 24", \
                           "32, 33, 34");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_3x3") {
                    index_1("10, 20, 40");
                    index_2("0.0005, 0.004, 0.032");
                    values("0.00062, 0.000682, 0.000744", \
                           "0.00124, 0.001302, 0.001364", \
                           "0.00186, 0.001922, 0.001984");
                }
                fall_power ("energy_3x3") {
                    index_1("10, 20, 40");
                    index_2("0.0005, 0.004, 0.032");
                    values("-3e-05, -3.3e-05, -3.6e-05", \
                           "-6e-05, -6.3e-05, -6.6e-05", \
                           "-9e-05, -9.3e-05, -9.6e-05");
                }
            }
        }
    }
}
