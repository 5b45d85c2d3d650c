/* rolv_tt_025C_0v50.lib : ROLV cells at tt, 25 C, 0.5 V */
/* Made-up MAJ3_1 figures for tests/test_datasheet.py, written with rolv.liberty. */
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
    default_max_transition : 40;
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

    cell ("MAJ3_1") {
        area : 15.0144;
        cell_footprint : "rolv_maj3";
        cell_leakage_power : 0.0045;
        leakage_power () {
            value : 0.001;
            when : "!A&!B&!C";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.002;
            when : "!A&!B&C";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.003;
            when : "!A&B&!C";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.004;
            when : "!A&B&C";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.005;
            when : "A&!B&!C";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.006;
            when : "A&!B&C";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.007;
            when : "A&B&!C";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.008;
            when : "A&B&C";
            related_pg_pin : "VPWR";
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
            capacitance : 0.00255;
            rise_capacitance : 0.0026;
            fall_capacitance : 0.0025;
            max_transition : 40;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : input;
            capacitance : 0.00255;
            rise_capacitance : 0.0026;
            fall_capacitance : 0.0025;
            max_transition : 40;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("C") {
            direction : input;
            capacitance : 0.0014;
            rise_capacitance : 0.0014;
            fall_capacitance : 0.0014;
            max_transition : 40;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("X") {
            direction : output;
            function : "((A&B) | (A&C) | (B&C))";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            max_capacitance : 0.032;
            max_transition : 81;
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "!B&C";
                sdf_cond : "!B&C";
                cell_rise ("delay_3x3") {
                    index_1("10, 20, 40");
                    index_2("0.0005, 0.004, 0.032");
                    values("85, 90, 95", \
                           "95, 100, 105", \
                           "105, 110, 115");
                }
                rise_transition ("delay_3x3") {
                    index_1("10, 20, 40");
                    index_2("0.0005, 0.004, 0.032");
                    values("44, 46, 48", \
                           "48, 50, 52", \
                           "52, 54, 56");
                }
                cell_fall ("delay_3x3") {
                    index_1("10, 20, 40");
                    index_2("0.0005, 0.004, 0.032");
                    values("105, 110, 115", \
                           "115, 120, 125", \
                           "125, 130, 135");
                }
                fall_transition ("delay_3x3") {
                    index_1("10, 20, 40");
                    index_2("0.0005, 0.004, 0.032");
                    values("54, 56, 58", \
                           "58, 60, 62", \
                           "62, 64, 66");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                when : "!B&C";
                rise_power ("energy_3x3") {
                    index_1("10, 20, 40");
                    index_2("0.0005, 0.004, 0.032");
                    values("0.0002, 0.0002, 0.0002", \
                           "0.0002, 0.0002, 0.0002", \
                           "0.0002, 0.0002, 0.0002");
                }
                fall_power ("energy_3x3") {
                    index_1("10, 20, 40");
                    index_2("0.0005, 0.004, 0.032");
                    values("0.0006, 0.0006, 0.0006", \
                           "0.0006, 0.0006, 0.0006", \
                           "0.0006, 0.0006, 0.0006");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "B&!C";
                sdf_cond : "B&!C";
                cell_rise ("delay_3x3") {
                    index_1("10, 20, 40");
                    index_2("0.0005, 0.004, 0.032");
                    values("75, 80, 85", \
                           "85, 90, 95", \
                           "95, 100, 105");
                }
                rise_transition ("delay_3x3") {
                    index_1("10, 20, 40");
                    index_2("0.0005, 0.004, 0.032");
                    values("39, 41, 43", \
                           "43, 45, 47", \
                           "47, 49, 51");
                }
                cell_fall ("delay_3x3") {
                    index_1("10, 20, 40");
                    index_2("0.0005, 0.004, 0.032");
                    values("115, 120, 125", \
                           "125, 130, 135", \
                           "135, 140, 145");
                }
                fall_transition ("delay_3x3") {
                    index_1("10, 20, 40");
                    index_2("0.0005, 0.004, 0.032");
                    values("59, 61, 63", \
                           "63, 65, 67", \
                           "67, 69, 71");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                when : "B&!C";
                rise_power ("energy_3x3") {
                    index_1("10, 20, 40");
                    index_2("0.0005, 0.004, 0.032");
                    values("0.0004, 0.0004, 0.0004", \
                           "0.0004, 0.0004, 0.0004", \
                           "0.0004, 0.0004, 0.0004");
                }
                fall_power ("energy_3x3") {
                    index_1("10, 20, 40");
                    index_2("0.0005, 0.004, 0.032");
                    values("0.0006, 0.0006, 0.0006", \
                           "0.0006, 0.0006, 0.0006", \
                           "0.0006, 0.0006, 0.0006");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "!A&C";
                sdf_cond : "!A&C";
                cell_rise ("delay_3x3") {
                    index_1("10, 20, 40");
                    index_2("0.0005, 0.004, 0.032");
                    values("65, 70, 75", \
                           "75, 80, 85", \
                           "85, 90, 95");
                }
                rise_transition ("delay_3x3") {
                    index_1("10, 20, 40");
                    index_2("0.0005, 0.004, 0.032");
                    values("34, 36, 38", \
                           "38, 40, 42", \
                           "42, 44, 46");
                }
                cell_fall ("delay_3x3") {
                    index_1("10, 20, 40");
                    index_2("0.0005, 0.004, 0.032");
                    values("95, 100, 105", \
                           "105, 110, 115", \
                           "115, 120, 125");
                }
                fall_transition ("delay_3x3") {
                    index_1("10, 20, 40");
                    index_2("0.0005, 0.004, 0.032");
                    values("49, 51, 53", \
                           "53, 55, 57", \
                           "57, 59, 61");
                }
            }
            internal_power () {
                related_pin : "B";
                related_pg_pin : "VPWR";
                when : "!A&C";
                rise_power ("energy_3x3") {
                    index_1("10, 20, 40");
                    index_2("0.0005, 0.004, 0.032");
                    values("0.0006, 0.0006, 0.0006", \
                           "0.0006, 0.0006, 0.0006", \
                           "0.0006, 0.0006, 0.0006");
                }
                fall_power ("energy_3x3") {
                    index_1("10, 20, 40");
                    index_2("0.0005, 0.004, 0.032");
                    values("0.0006, 0.0006, 0.0006", \
                           "0.0006, 0.0006, 0.0006", \
                           "0.0006, 0.0006, 0.0006");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "A&!C";
                sdf_cond : "A&!C";
                cell_rise ("delay_3x3") {
                    index_1("10, 20, 40");
                    index_2("0.0005, 0.004, 0.032");
                    values("135, 140, 145", \
                           "145, 150, 155", \
                           "155, 160, 165");
                }
                rise_transition ("delay_3x3") {
                    index_1("10, 20, 40");
                    index_2("0.0005, 0.004, 0.032");
                    values("69, 71, 73", \
                           "73, 75, 77", \
                           "77, 79, 81");
                }
                cell_fall ("delay_3x3") {
                    index_1("10, 20, 40");
                    index_2("0.0005, 0.004, 0.032");
                    values("45, 50, 55", \
                           "55, 60, 65", \
                           "65, 70, 75");
                }
                fall_transition ("delay_3x3") {
                    index_1("10, 20, 40");
                    index_2("0.0005, 0.004, 0.032");
                    values("24, 26, 28", \
                           "28, 30, 32", \
                           "32, 34, 36");
                }
            }
            internal_power () {
                related_pin : "B";
                related_pg_pin : "VPWR";
                when : "A&!C";
                rise_power ("energy_3x3") {
                    index_1("10, 20, 40");
                    index_2("0.0005, 0.004, 0.032");
                    values("0.0008, 0.0008, 0.0008", \
                           "0.0008, 0.0008, 0.0008", \
                           "0.0008, 0.0008, 0.0008");
                }
                fall_power ("energy_3x3") {
                    index_1("10, 20, 40");
                    index_2("0.0005, 0.004, 0.032");
                    values("0.0006, 0.0006, 0.0006", \
                           "0.0006, 0.0006, 0.0006", \
                           "0.0006, 0.0006, 0.0006");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "!A&B";
                sdf_cond : "!A&B";
                cell_rise ("delay_3x3") {
                    index_1("10, 20, 40");
                    index_2("0.0005, 0.004, 0.032");
                    values("55, 60, 65", \
                           "65, 70, 75", \
                           "75, 80, 85");
                }
                rise_transition ("delay_3x3") {
                    index_1("10, 20, 40");
                    index_2("0.0005, 0.004, 0.032");
                    values("29, 31, 33", \
                           "33, 35, 37", \
                           "37, 39, 41");
                }
                cell_fall ("delay_3x3") {
                    index_1("10, 20, 40");
                    index_2("0.0005, 0.004, 0.032");
                    values("125, 130, 135", \
                           "135, 140, 145", \
                           "145, 150, 155");
                }
                fall_transition ("delay_3x3") {
                    index_1("10, 20, 40");
                    index_2("0.0005, 0.004, 0.032");
                    values("64, 66, 68", \
                           "68, 70, 72", \
                           "72, 74, 76");
                }
            }
            internal_power () {
                related_pin : "C";
                related_pg_pin : "VPWR";
                when : "!A&B";
                rise_power ("energy_3x3") {
                    index_1("10, 20, 40");
                    index_2("0.0005, 0.004, 0.032");
                    values("0.001, 0.001, 0.001", \
                           "0.001, 0.001, 0.001", \
                           "0.001, 0.001, 0.001");
                }
                fall_power ("energy_3x3") {
                    index_1("10, 20, 40");
                    index_2("0.0005, 0.004, 0.032");
                    values("0.0006, 0.0006, 0.0006", \
                           "0.0006, 0.0006, 0.0006", \
                           "0.0006, 0.0006, 0.0006");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "A&!B";
                sdf_cond : "A&!B";
                cell_rise ("delay_3x3") {
                    index_1("10, 20, 40");
                    index_2("0.0005, 0.004, 0.032");
                    values("45, 50, 55", \
                           "55, 60, 65", \
                           "65, 70, 75");
                }
                rise_transition ("delay_3x3") {
                    index_1("10, 20, 40");
                    index_2("0.0005, 0.004, 0.032");
                    values("24, 26, 28", \
                           "28, 30, 32", \
                           "32, 34, 36");
                }
                cell_fall ("delay_3x3") {
                    index_1("10, 20, 40");
                    index_2("0.0005, 0.004, 0.032");
                    values("85, 90, 95", \
                           "95, 100, 105", \
                           "105, 110, 115");
                }
                fall_transition ("delay_3x3") {
                    index_1("10, 20, 40");
                    index_2("0.0005, 0.004, 0.032");
                    values("44, 46, 48", \
                           "48, 50, 52", \
                           "52, 54, 56");
                }
            }
            internal_power () {
                related_pin : "C";
                related_pg_pin : "VPWR";
                when : "A&!B";
                rise_power ("energy_3x3") {
                    index_1("10, 20, 40");
                    index_2("0.0005, 0.004, 0.032");
                    values("0.0012, 0.0012, 0.0012", \
                           "0.0012, 0.0012, 0.0012", \
                           "0.0012, 0.0012, 0.0012");
                }
                fall_power ("energy_3x3") {
                    index_1("10, 20, 40");
                    index_2("0.0005, 0.004, 0.032");
                    values("0.0006, 0.0006, 0.0006", \
                           "0.0006, 0.0006, 0.0006", \
                           "0.0006, 0.0006, 0.0006");
                }
            }
        }
    }
}
