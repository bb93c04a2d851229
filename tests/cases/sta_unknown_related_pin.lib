/* A case for tests/test_merged.py that OpenSTA reads with a warning. It is the library that `ward-stack lib` wrote
   for sky130_fd_sc_hd__inv_1 from tests/cases/library (set yosys-cases, ngspice-45), with the related_pin of its
   timing group changed from A to B, a pin the cell does not have (OpenSTA warns "port B not found"). */
library ("ward_stack_sky130_fd_sc_hd__inv_1_tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0, "pf");
    default_max_transition : 1.5;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8;
        process : 1.0;
        temperature : 25.0;
        tree_type : "balanced_tree";
    }
    voltage_map("VSS", 0.0);
    voltage_map("KAPWR", 1.8);
    voltage_map("LOWLVPWR", 1.8);
    voltage_map("VGND", 0.0);
    voltage_map("VNB", 0.0);
    voltage_map("VPB", 1.8);
    voltage_map("VPWR", 1.8);
    voltage_map("VPWRIN", 1.8);
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_derate_from_library : 1.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;
    lu_table_template ("delay_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    power_lut_template ("energy_2x2") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        leakage_power () {
            value : 0.00022495702;
            when : "!A";
        }
        leakage_power () {
            value : 0.002727792234;
            when : "A";
        }
        area : 3.7536;
        cell_leakage_power : 0.001476374627;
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
            direction : "input";
            capacitance : 0.002056233333;
            rise_capacitance : 0.002056233333;
            fall_capacitance : 0.002054961111;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.14243;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "A";
                rise_power ("energy_2x2") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.14243");
                    values("0.00553413491, 0.2362162282", \
                        "0.008099077502, 0.2358087573");
                }
                fall_power ("energy_2x2") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.14243");
                    values("-0.00261754057, -0.2320374882", \
                        "-0.0003766427971, -0.2321636697");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_2x2") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.14243");
                    values("0.01722859, 1.065174", \
                        "0.2449189, 1.76199");
                }
                rise_transition ("delay_2x2") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.14243");
                    values("0.01131801, 1.500365", \
                        "0.1345546, 1.513525");
                }
                cell_fall ("delay_2x2") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.14243");
                    values("0.01026357, 0.4672071", \
                        "-0.06279188, 1.021174");
                }
                fall_transition ("delay_2x2") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.14243");
                    values("0.004499944, 0.6052735", \
                        "0.1192118, 0.7799275");
                }
            }
        }
    }
}
