/* sky130_ar_sc_hd__tt_025C_1v80: characterised by Arlune char/char.tcl from extracted layout
   (ngspice, sky130 tt models, 25 C, 1.80 V). Do not edit: make lib. */
library ("sky130_ar_sc_hd__tt_025C_1v80") {
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    revision : 1.0000000000;
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_max_transition : 1.5000000000;
    default_output_pin_cap : 0.0000000000;
    default_leakage_power_density : 0.0000000000;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.80000;
        process : 1.00000;
        temperature : 25.0000;
        tree_type : "balanced_tree";
    }
    power_lut_template ("power_outputs_7_6") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6");
    }
    lu_table_template ("del_1_7_6") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6");
    }
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.80000);
    voltage_map("VPWR", 1.80000);
    input_threshold_pct_fall : 50.0000;
    input_threshold_pct_rise : 50.0000;
    nom_process : 1.00000;
    nom_temperature : 25.0000;
    nom_voltage : 1.80000;
    output_threshold_pct_fall : 50.0000;
    output_threshold_pct_rise : 50.0000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.0000;
    slew_lower_threshold_pct_rise : 20.0000;
    slew_upper_threshold_pct_fall : 80.0000;
    slew_upper_threshold_pct_rise : 80.0000;

    cell ("sky130_ar_sc_hd__stkinv_1") {
        leakage_power () {
            value : 0.00000198747;
            when : "!A";
        }
        leakage_power () {
            value : 0.0000391577;
            when : "A";
        }
        area : 5.00480;
        cell_footprint : "sky130_ar_sc_hd__stkinv";
        cell_leakage_power : 0.0000205726;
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
            capacitance : 0.00506498;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.00509448;
            max_transition : 1.50000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.00503548;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_7_6") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.50000");
                    index_2("0.000500000, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883");
                    values("-0.00578129, -0.00701804, -0.0105250, -0.0201126, -0.0458474, -0.114629", \
                        "-0.00584723, -0.00703317, -0.0104685, -0.0200050, -0.0457141, -0.114485", \
                        "-0.00616593, -0.00730824, -0.0106384, -0.0200670, -0.0457127, -0.114451", \
                        "-0.00672570, -0.00783301, -0.0110429, -0.0202943, -0.0458143, -0.114490", \
                        "-0.00729994, -0.00844237, -0.0116284, -0.0207064, -0.0460225, -0.114581", \
                        "-0.00768131, -0.00890272, -0.0122077, -0.0212859, -0.0463982, -0.114754", \
                        "-0.00783086, -0.00912134, -0.0125709, -0.0218427, -0.0469553, -0.115089");
                }
                related_pin : "A";
                rise_power ("power_outputs_7_6") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.50000");
                    index_2("0.000500000, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883");
                    values("0.0142775, 0.0157453, 0.0194830, 0.0292173, 0.0550304, 0.123855", \
                        "0.0140158, 0.0155232, 0.0193366, 0.0291426, 0.0549970, 0.123842", \
                        "0.0136856, 0.0152015, 0.0190814, 0.0289917, 0.0549238, 0.123808", \
                        "0.0134108, 0.0148940, 0.0187562, 0.0287428, 0.0547878, 0.123743", \
                        "0.0132382, 0.0146845, 0.0184751, 0.0284242, 0.0545556, 0.123624", \
                        "0.0131405, 0.0145555, 0.0182880, 0.0281436, 0.0542392, 0.123408", \
                        "0.0131165, 0.0145012, 0.0181843, 0.0279639, 0.0539528, 0.123104");
                }
            }
            max_capacitance : 0.0678883;
            max_transition : 2.39013;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_6") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.50000");
                    index_2("0.000500000, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883");
                    values("0.0448020, 0.0545087, 0.0786606, 0.140996, 0.305556, 0.743376", \
                        "0.0500899, 0.0602021, 0.0848538, 0.147422, 0.312021, 0.749840", \
                        "0.0618912, 0.0722911, 0.0976506, 0.160821, 0.325550, 0.763284", \
                        "0.0880060, 0.100355, 0.126365, 0.190518, 0.355918, 0.793812", \
                        "0.124351, 0.144784, 0.185625, 0.258217, 0.424732, 0.863299", \
                        "0.166723, 0.200610, 0.268510, 0.387902, 0.582968, 1.02257", \
                        "0.196596, 0.253599, 0.367328, 0.566351, 0.885460, 1.38976");
                }
                cell_rise ("del_1_7_6") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.50000");
                    index_2("0.000500000, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883");
                    values("0.104539, 0.128889, 0.189803, 0.347577, 0.765252, 1.87838", \
                        "0.107846, 0.132801, 0.194901, 0.353716, 0.771898, 1.88523", \
                        "0.119800, 0.144760, 0.207772, 0.368154, 0.787449, 1.90124", \
                        "0.153897, 0.178187, 0.240803, 0.402311, 0.823379, 1.93827", \
                        "0.237537, 0.261946, 0.323462, 0.484340, 0.906790, 2.02352", \
                        "0.392899, 0.434845, 0.517760, 0.680197, 1.10204, 2.22038", \
                        "0.660275, 0.733398, 0.876879, 1.12370, 1.55880, 2.67677");
                }
                fall_transition ("del_1_7_6") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.50000");
                    index_2("0.000500000, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883");
                    values("0.0276999, 0.0394474, 0.0706659, 0.153584, 0.374419, 0.963777", \
                        "0.0276170, 0.0392650, 0.0703559, 0.153252, 0.374189, 0.963666", \
                        "0.0273050, 0.0389040, 0.0698926, 0.152651, 0.373559, 0.963194", \
                        "0.0347181, 0.0432732, 0.0705685, 0.152414, 0.373188, 0.962686", \
                        "0.0563273, 0.0691465, 0.0962916, 0.161202, 0.373169, 0.962573", \
                        "0.0975489, 0.117455, 0.157494, 0.232251, 0.400706, 0.962605", \
                        "0.174294, 0.207084, 0.270517, 0.381908, 0.574866, 1.02264");
                }
                related_pin : "A";
                rise_transition ("del_1_7_6") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.50000");
                    index_2("0.000500000, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883");
                    values("0.0735086, 0.102430, 0.179599, 0.384793, 0.931409, 2.39013", \
                        "0.0731706, 0.102075, 0.179179, 0.384348, 0.931051, 2.38992", \
                        "0.0727882, 0.101717, 0.178848, 0.383986, 0.930639, 2.38954", \
                        "0.0728581, 0.101665, 0.178742, 0.383864, 0.930460, 2.38927", \
                        "0.0836671, 0.107196, 0.179177, 0.383855, 0.930427, 2.38919", \
                        "0.135319, 0.163426, 0.216848, 0.389332, 0.930472, 2.38920", \
                        "0.228179, 0.270836, 0.354594, 0.501761, 0.946426, 2.38919");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
