/* rolv_tt_025C_0v50.lib : ROLV cells at tt, 25 C, 0.5 V */
/* Made-up DLX_1 and DLX_DICE_1 figures for tests/test_datasheet.py, written with rolv.liberty. */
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
    lu_table_template ("constraint_3x3") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }

    cell ("DLX_1") {
        area : 24.3984;
        cell_footprint : "rolv_dlx";
        cell_leakage_power : 0.0045;
        leakage_power () {
            value : 0.002;
            when : "!D&GATE&!Q";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.003;
            when : "D&GATE&Q";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.004;
            when : "!D&!GATE&!Q";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.005;
            when : "D&!GATE&!Q";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.006;
            when : "!D&!GATE&Q";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.007;
            when : "D&!GATE&Q";
            related_pg_pin : "VPWR";
        }
        latch ("IQ","IQ_N") {
            enable : "GATE";
            data_in : "D";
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
        pin ("D") {
            direction : input;
            capacitance : 0.00071;
            rise_capacitance : 0.0007;
            fall_capacitance : 0.00072;
            max_transition : 40;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "GATE";
                timing_type : setup_falling;
                rise_constraint ("constraint_3x3") {
                    index_1("10, 20, 40");
                    index_2("10, 20, 40");
                    values("1, 2, 3", \
                           "11, 12, 13", \
                           "21, 22, 23");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("10, 20, 40");
                    index_2("10, 20, 40");
                    values("101, 102, 103", \
                           "111, 112, 113", \
                           "121, 122, 123");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : hold_falling;
                rise_constraint ("constraint_3x3") {
                    index_1("10, 20, 40");
                    index_2("10, 20, 40");
                    values("-1, -2, -3", \
                           "-11, -12, -13", \
                           "-21, -22, -23");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("10, 20, 40");
                    index_2("10, 20, 40");
                    values("-201, -202, -203", \
                           "-211, -212, -213", \
                           "-221, -222, -223");
                }
            }
        }
        pin ("GATE") {
            clock : true;
            direction : input;
            capacitance : 0.00076;
            rise_capacitance : 0.00075;
            fall_capacitance : 0.00077;
            max_transition : 60;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            min_pulse_width_high : 300;
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            max_capacitance : 0.01;
            max_transition : 132;
            timing () {
                related_pin : "D";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_3x3") {
                    index_1("10, 20, 40");
                    index_2("0.002, 0.004, 0.008");
                    values("125, 145, 185", \
                           "130, 150, 190", \
                           "140, 160, 200");
                }
                rise_transition ("delay_3x3") {
                    index_1("10, 20, 40");
                    index_2("0.002, 0.004, 0.008");
                    values("58, 74, 106", \
                           "60, 76, 108", \
                           "64, 80, 112");
                }
                cell_fall ("delay_3x3") {
                    index_1("10, 20, 40");
                    index_2("0.002, 0.004, 0.008");
                    values("135, 155, 195", \
                           "140, 160, 200", \
                           "150, 170, 210");
                }
                fall_transition ("delay_3x3") {
                    index_1("10, 20, 40");
                    index_2("0.002, 0.004, 0.008");
                    values("44, 56, 80", \
                           "46, 58, 82", \
                           "50, 62, 86");
                }
            }
            internal_power () {
                related_pin : "D";
                related_pg_pin : "VPWR";
                rise_power ("energy_3x3") {
                    index_1("10, 20, 40");
                    index_2("0.002, 0.004, 0.008");
                    values("0.0006, 0.0007, 0.0009", \
                           "0.0007, 0.0008, 0.001", \
                           "0.0009, 0.001, 0.0012");
                }
                fall_power ("energy_3x3") {
                    index_1("10, 20, 40");
                    index_2("0.002, 0.004, 0.008");
                    values("0.0008, 0.0009, 0.0011", \
                           "0.0009, 0.001, 0.0012", \
                           "0.0011, 0.0012, 0.0014");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : non_unate;
                timing_type : rising_edge;
                cell_rise ("delay_3x3") {
                    index_1("10, 30, 60");
                    index_2("0.002, 0.005, 0.01");
                    values("175, 205, 255", \
                           "185, 215, 265", \
                           "200, 230, 280");
                }
                rise_transition ("delay_3x3") {
                    index_1("10, 30, 60");
                    index_2("0.002, 0.005, 0.01");
                    values("58, 82, 122", \
                           "62, 86, 126", \
                           "68, 92, 132");
                }
                cell_fall ("delay_3x3") {
                    index_1("10, 30, 60");
                    index_2("0.002, 0.005, 0.01");
                    values("145, 175, 225", \
                           "155, 185, 235", \
                           "170, 200, 250");
                }
                fall_transition ("delay_3x3") {
                    index_1("10, 30, 60");
                    index_2("0.002, 0.005, 0.01");
                    values("44, 62, 92", \
                           "48, 66, 96", \
                           "54, 72, 102");
                }
            }
            internal_power () {
                related_pin : "GATE";
                related_pg_pin : "VPWR";
                rise_power ("energy_3x3") {
                    index_1("10, 30, 60");
                    index_2("0.002, 0.005, 0.01");
                    values("0.0009, 0.00105, 0.0013", \
                           "0.0011, 0.00125, 0.0015", \
                           "0.0014, 0.00155, 0.0018");
                }
                fall_power ("energy_3x3") {
                    index_1("10, 30, 60");
                    index_2("0.002, 0.005, 0.01");
                    values("0.0011, 0.00125, 0.0015", \
                           "0.0013, 0.00145, 0.0017", \
                           "0.0016, 0.00175, 0.002");
                }
            }
        }
    }

    cell ("DLX_DICE_1") {
        area : 99.4704;
        cell_footprint : "rolv_dlx_dice";
        cell_leakage_power : 0.0045;
        leakage_power () {
            value : 0.002;
            when : "!D&GATE&!Q";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.003;
            when : "D&GATE&Q";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.004;
            when : "!D&!GATE&!Q";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.005;
            when : "D&!GATE&!Q";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.006;
            when : "!D&!GATE&Q";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.007;
            when : "D&!GATE&Q";
            related_pg_pin : "VPWR";
        }
        latch ("IQ","IQ_N") {
            enable : "GATE";
            data_in : "D";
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
        pin ("D") {
            direction : input;
            capacitance : 0.00071;
            rise_capacitance : 0.0007;
            fall_capacitance : 0.00072;
            max_transition : 40;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "GATE";
                timing_type : setup_falling;
                rise_constraint ("constraint_3x3") {
                    index_1("10, 20, 40");
                    index_2("10, 20, 40");
                    values("1, 2, 3", \
                           "11, 12, 13", \
                           "21, 22, 23");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("10, 20, 40");
                    index_2("10, 20, 40");
                    values("101, 102, 103", \
                           "111, 112, 113", \
                           "121, 122, 123");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : hold_falling;
                rise_constraint ("constraint_3x3") {
                    index_1("10, 20, 40");
                    index_2("10, 20, 40");
                    values("-1, -2, -3", \
                           "-11, -12, -13", \
                           "-21, -22, -23");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("10, 20, 40");
                    index_2("10, 20, 40");
                    values("-201, -202, -203", \
                           "-211, -212, -213", \
                           "-221, -222, -223");
                }
            }
        }
        pin ("GATE") {
            clock : true;
            direction : input;
            capacitance : 0.00076;
            rise_capacitance : 0.00075;
            fall_capacitance : 0.00077;
            max_transition : 60;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            min_pulse_width_high : 300;
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            max_capacitance : 0.01;
            max_transition : 132;
            timing () {
                related_pin : "D";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_3x3") {
                    index_1("10, 20, 40");
                    index_2("0.002, 0.004, 0.008");
                    values("125, 145, 185", \
                           "130, 150, 190", \
                           "140, 160, 200");
                }
                rise_transition ("delay_3x3") {
                    index_1("10, 20, 40");
                    index_2("0.002, 0.004, 0.008");
                    values("58, 74, 106", \
                           "60, 76, 108", \
                           "64, 80, 112");
                }
                cell_fall ("delay_3x3") {
                    index_1("10, 20, 40");
                    index_2("0.002, 0.004, 0.008");
                    values("135, 155, 195", \
                           "140, 160, 200", \
                           "150, 170, 210");
                }
                fall_transition ("delay_3x3") {
                    index_1("10, 20, 40");
                    index_2("0.002, 0.004, 0.008");
                    values("44, 56, 80", \
                           "46, 58, 82", \
                           "50, 62, 86");
                }
            }
            internal_power () {
                related_pin : "D";
                related_pg_pin : "VPWR";
                rise_power ("energy_3x3") {
                    index_1("10, 20, 40");
                    index_2("0.002, 0.004, 0.008");
                    values("0.0006, 0.0007, 0.0009", \
                           "0.0007, 0.0008, 0.001", \
                           "0.0009, 0.001, 0.0012");
                }
                fall_power ("energy_3x3") {
                    index_1("10, 20, 40");
                    index_2("0.002, 0.004, 0.008");
                    values("0.0008, 0.0009, 0.0011", \
                           "0.0009, 0.001, 0.0012", \
                           "0.0011, 0.0012, 0.0014");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : non_unate;
                timing_type : rising_edge;
                cell_rise ("delay_3x3") {
                    index_1("10, 30, 60");
                    index_2("0.002, 0.005, 0.01");
                    values("175, 205, 255", \
                           "185, 215, 265", \
                           "200, 230, 280");
                }
                rise_transition ("delay_3x3") {
                    index_1("10, 30, 60");
                    index_2("0.002, 0.005, 0.01");
                    values("58, 82, 122", \
                           "62, 86, 126", \
                           "68, 92, 132");
                }
                cell_fall ("delay_3x3") {
                    index_1("10, 30, 60");
                    index_2("0.002, 0.005, 0.01");
                    values("145, 175, 225", \
                           "155, 185, 235", \
                           "170, 200, 250");
                }
                fall_transition ("delay_3x3") {
                    index_1("10, 30, 60");
                    index_2("0.002, 0.005, 0.01");
                    values("44, 62, 92", \
                           "48, 66, 96", \
                           "54, 72, 102");
                }
            }
            internal_power () {
                related_pin : "GATE";
                related_pg_pin : "VPWR";
                rise_power ("energy_3x3") {
                    index_1("10, 30, 60");
                    index_2("0.002, 0.005, 0.01");
                    values("0.0009, 0.00105, 0.0013", \
                           "0.0011, 0.00125, 0.0015", \
                           "0.0014, 0.00155, 0.0018");
                }
                fall_power ("energy_3x3") {
                    index_1("10, 30, 60");
                    index_2("0.002, 0.005, 0.01");
                    values("0.0011, 0.00125, 0.0015", \
                           "0.0013, 0.00145, 0.0017", \
                           "0.0016, 0.00175, 0.002");
                }
            }
        }
    }
}
