/* sky130_ar_sc_hd__ss_100C_1v60: characterised by Arlune char/char.tcl from extracted layout
   (ngspice, sky130 ss models, 100 C, 1.60 V). Do not edit: make lib. */
library ("sky130_ar_sc_hd__ss_100C_1v60") {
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
    default_operating_conditions : "ss_100C_1v60";
    operating_conditions ("ss_100C_1v60") {
        voltage : 1.60000;
        process : 1.00000;
        temperature : 100.000;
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
    voltage_map("VPB", 1.60000);
    voltage_map("VPWR", 1.60000);
    input_threshold_pct_fall : 50.0000;
    input_threshold_pct_rise : 50.0000;
    nom_process : 1.00000;
    nom_temperature : 100.000;
    nom_voltage : 1.60000;
    output_threshold_pct_fall : 50.0000;
    output_threshold_pct_rise : 50.0000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.0000;
    slew_lower_threshold_pct_rise : 20.0000;
    slew_upper_threshold_pct_fall : 80.0000;
    slew_upper_threshold_pct_rise : 80.0000;

    cell ("sky130_ar_sc_hd__stkinv_1") {
        leakage_power () {
            value : 0.00161605;
            when : "!A";
        }
        leakage_power () {
            value : 0.00275630;
            when : "A";
        }
        area : 5.00480;
        cell_footprint : "sky130_ar_sc_hd__stkinv";
        cell_leakage_power : 0.00218617;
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
            capacitance : 0.00491328;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.00494637;
            max_transition : 1.50000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.00488019;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_7_6") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.50000");
                    index_2("0.000500000, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883");
                    values("-0.00456974, -0.00557219, -0.00838900, -0.0160024, -0.0363666, -0.0907375", \
                        "-0.00454122, -0.00549673, -0.00826045, -0.0158409, -0.0361899, -0.0905551", \
                        "-0.00462958, -0.00553983, -0.00822111, -0.0157350, -0.0360502, -0.0904008", \
                        "-0.00488559, -0.00576100, -0.00835107, -0.0157512, -0.0359943, -0.0903112", \
                        "-0.00526089, -0.00614205, -0.00866785, -0.0159273, -0.0360419, -0.0902893", \
                        "-0.00561797, -0.00654819, -0.00910890, -0.0162802, -0.0362241, -0.0903446", \
                        "-0.00584579, -0.00683265, -0.00949487, -0.0167372, -0.0365728, -0.0905144");
                }
                related_pin : "A";
                rise_power ("power_outputs_7_6") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.50000");
                    index_2("0.000500000, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883");
                    values("0.0111200, 0.0122392, 0.0151536, 0.0228204, 0.0432035, 0.0975753", \
                        "0.0109987, 0.0121476, 0.0151029, 0.0228003, 0.0432005, 0.0975797", \
                        "0.0107994, 0.0119812, 0.0149935, 0.0227474, 0.0431805, 0.0975767", \
                        "0.0105804, 0.0117655, 0.0148144, 0.0226420, 0.0431346, 0.0975605", \
                        "0.0104137, 0.0115721, 0.0145963, 0.0224627, 0.0430370, 0.0975204", \
                        "0.0103045, 0.0114369, 0.0144118, 0.0222392, 0.0428616, 0.0974309", \
                        "0.0102410, 0.0113521, 0.0142886, 0.0220527, 0.0426355, 0.0972677");
                }
            }
            max_capacitance : 0.0678883;
            max_transition : 3.63123;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_6") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.50000");
                    index_2("0.000500000, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883");
                    values("0.0735501, 0.0898988, 0.131279, 0.239355, 0.525929, 1.28966", \
                        "0.0800896, 0.0970762, 0.139164, 0.247675, 0.534444, 1.29825", \
                        "0.0932856, 0.110915, 0.154154, 0.263519, 0.550663, 1.31461", \
                        "0.123434, 0.141504, 0.185967, 0.296806, 0.584744, 1.34895", \
                        "0.186773, 0.210745, 0.258766, 0.371259, 0.660754, 1.42569", \
                        "0.280986, 0.321492, 0.402144, 0.542766, 0.834254, 1.60068", \
                        "0.410436, 0.479688, 0.617098, 0.855417, 1.23419, 2.00297");
                }
                cell_rise ("del_1_7_6") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.50000");
                    index_2("0.000500000, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883");
                    values("0.158502, 0.194509, 0.286605, 0.527932, 1.16876, 2.87753", \
                        "0.162461, 0.199420, 0.292766, 0.534898, 1.17603, 2.88491", \
                        "0.173958, 0.211745, 0.306783, 0.550595, 1.19258, 2.90170", \
                        "0.206616, 0.244216, 0.340222, 0.586250, 1.23009, 2.94007", \
                        "0.290547, 0.327232, 0.422408, 0.669595, 1.31599, 3.02782", \
                        "0.477710, 0.524316, 0.621196, 0.867119, 1.51497, 3.22948", \
                        "0.805060, 0.887806, 1.05030, 1.33221, 1.97875, 3.69513");
                }
                fall_transition ("del_1_7_6") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.50000");
                    index_2("0.000500000, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883");
                    values("0.0489055, 0.0691919, 0.123197, 0.266993, 0.650535, 1.67452", \
                        "0.0488824, 0.0691447, 0.123129, 0.266935, 0.650503, 1.67450", \
                        "0.0488032, 0.0690010, 0.122893, 0.266681, 0.650324, 1.67441", \
                        "0.0485712, 0.0687252, 0.122554, 0.266282, 0.649908, 1.67411", \
                        "0.0701237, 0.0848593, 0.128036, 0.266109, 0.649677, 1.67380", \
                        "0.118814, 0.142530, 0.191431, 0.296870, 0.649698, 1.67368", \
                        "0.213701, 0.251700, 0.326815, 0.462547, 0.736720, 1.67379");
                }
                related_pin : "A";
                rise_transition ("del_1_7_6") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.50000");
                    index_2("0.000500000, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883");
                    values("0.113381, 0.157375, 0.274541, 0.586070, 1.41608, 3.63123", \
                        "0.112950, 0.156845, 0.273894, 0.585410, 1.41559, 3.63097", \
                        "0.112451, 0.156375, 0.273400, 0.584825, 1.41494, 3.63043", \
                        "0.112269, 0.156182, 0.273218, 0.584611, 1.41463, 3.63002", \
                        "0.113477, 0.156557, 0.273194, 0.584563, 1.41454, 3.62985", \
                        "0.159818, 0.188628, 0.283388, 0.584564, 1.41455, 3.62981", \
                        "0.267873, 0.316876, 0.413632, 0.633470, 1.41451, 3.62979");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
