/* sky130_ar_sc_hd__tt_025C_1v80: characterised by Arlune char/char.tcl from extracted layout
   (ngspice, sky130 tt models, 25 C, 1.80 V). Do not edit: make lib. */
library ("sky130_ar_sc_hd__tt_025C_1v80") {
    define(switching_power_split_model,library,string);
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
    default_max_transition : 1.50000;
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
    in_place_swap_mode : "match_footprint";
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
    switching_power_split_model : "true";

    cell ("sky130_ar_sc_hd__stkinv_1") {
        leakage_power () {
            value : 0.00000191291;
            when : "!A";
        }
        leakage_power () {
            value : 0.0000390180;
            when : "A";
        }
        area : 5.00480;
        cell_footprint : "sky130_ar_sc_hd__stkinv";
        cell_leakage_power : 0.0000204655;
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
            capacitance : 0.00474728;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.00477719;
            max_transition : 1.50000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.00471737;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_7_6") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.50000");
                    index_2("0.000500000, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883");
                    values("-0.00583317, -0.00704580, -0.0105406, -0.0201251, -0.0458600, -0.114641", \
                        "-0.00591039, -0.00707140, -0.0104881, -0.0200188, -0.0457267, -0.114497", \
                        "-0.00623680, -0.00735713, -0.0106650, -0.0200825, -0.0457254, -0.114463", \
                        "-0.00679944, -0.00789213, -0.0110779, -0.0203126, -0.0458270, -0.114502", \
                        "-0.00736014, -0.00849622, -0.0116673, -0.0207277, -0.0460350, -0.114591", \
                        "-0.00772160, -0.00894079, -0.0122400, -0.0213080, -0.0464109, -0.114762", \
                        "-0.00785521, -0.00914551, -0.0125934, -0.0218612, -0.0469680, -0.115097");
                }
                related_pin : "A";
                rise_power ("power_outputs_7_6") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.50000");
                    index_2("0.000500000, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883");
                    values("0.0137168, 0.0152093, 0.0189590, 0.0286970, 0.0545105, 0.123336", \
                        "0.0134509, 0.0149785, 0.0188094, 0.0286214, 0.0544774, 0.123321", \
                        "0.0131240, 0.0146533, 0.0185491, 0.0284694, 0.0544043, 0.123289", \
                        "0.0128601, 0.0143518, 0.0182232, 0.0282192, 0.0542686, 0.123224", \
                        "0.0126973, 0.0141497, 0.0179461, 0.0279003, 0.0540362, 0.123107", \
                        "0.0126070, 0.0140257, 0.0177620, 0.0276210, 0.0537193, 0.122891", \
                        "0.0125885, 0.0139747, 0.0176601, 0.0274421, 0.0534327, 0.122587");
                }
            }
            max_capacitance : 0.0418735;
            max_transition : 1.50000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_6") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.50000");
                    index_2("0.000500000, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883");
                    values("0.0429787, 0.0528703, 0.0771262, 0.139495, 0.304061, 0.741879", \
                        "0.0481670, 0.0584805, 0.0832911, 0.145912, 0.310520, 0.748339", \
                        "0.0599126, 0.0704898, 0.0960373, 0.159296, 0.324043, 0.761780", \
                        "0.0854025, 0.0983018, 0.124700, 0.188964, 0.354401, 0.792302", \
                        "0.119981, 0.141302, 0.183240, 0.256636, 0.423202, 0.861781", \
                        "0.159383, 0.194741, 0.264447, 0.385425, 0.581423, 1.02104", \
                        "0.184100, 0.243619, 0.360436, 0.562132, 0.883045, 1.38823");
                }
                cell_rise ("del_1_7_6") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.50000");
                    index_2("0.000500000, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883");
                    values("0.0997697, 0.124615, 0.185770, 0.343617, 0.761305, 1.87443", \
                        "0.103030, 0.128384, 0.190797, 0.349738, 0.767948, 1.88128", \
                        "0.115046, 0.140280, 0.203579, 0.364136, 0.783485, 1.89728", \
                        "0.149308, 0.173783, 0.236576, 0.398245, 0.819394, 1.93431", \
                        "0.232470, 0.257601, 0.319279, 0.480251, 0.902780, 2.01955", \
                        "0.383817, 0.427694, 0.512865, 0.676119, 1.09801, 2.21639", \
                        "0.644223, 0.720780, 0.868329, 1.11855, 1.55477, 2.67277");
                }
                fall_transition ("del_1_7_6") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.50000");
                    index_2("0.000500000, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883");
                    values("0.0254250, 0.0371727, 0.0683978, 0.151322, 0.372156, 0.961511", \
                        "0.0253698, 0.0370086, 0.0680989, 0.150994, 0.371928, 0.961401", \
                        "0.0250571, 0.0366617, 0.0676499, 0.150406, 0.371311, 0.960939", \
                        "0.0332375, 0.0414987, 0.0684478, 0.150176, 0.370946, 0.960442", \
                        "0.0535002, 0.0668184, 0.0945065, 0.159199, 0.370904, 0.960328", \
                        "0.0930644, 0.113878, 0.154931, 0.230468, 0.398736, 0.960384", \
                        "0.166778, 0.201269, 0.266571, 0.379358, 0.573152, 1.02070");
                }
                related_pin : "A";
                rise_transition ("del_1_7_6") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.50000");
                    index_2("0.000500000, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883");
                    values("0.0678397, 0.0967230, 0.173921, 0.379140, 0.925761, 2.38448", \
                        "0.0675049, 0.0963954, 0.173526, 0.378716, 0.925423, 2.38429", \
                        "0.0671362, 0.0960587, 0.173213, 0.378373, 0.925031, 2.38392", \
                        "0.0672623, 0.0960335, 0.173115, 0.378259, 0.924862, 2.38367", \
                        "0.0793704, 0.102331, 0.173625, 0.378251, 0.924834, 2.38360", \
                        "0.128862, 0.158268, 0.212763, 0.384094, 0.924877, 2.38361", \
                        "0.218284, 0.263051, 0.349216, 0.498020, 0.941264, 2.38359");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("sky130_ar_sc_hd__stkinv_2") {
        leakage_power () {
            value : 0.00000276241;
            when : "!A";
        }
        leakage_power () {
            value : 0.0000760807;
            when : "A";
        }
        area : 7.50720;
        cell_footprint : "sky130_ar_sc_hd__stkinv";
        cell_leakage_power : 0.0000394216;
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
            capacitance : 0.00933611;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.00939500;
            max_transition : 1.50000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.00927722;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_7_6") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.50000");
                    index_2("0.000500000, 0.00147641, 0.00435958, 0.0128730, 0.0380118, 0.112242");
                    values("-0.0122479, -0.0134111, -0.0176722, -0.0312480, -0.0718844, -0.192104", \
                        "-0.0125523, -0.0136848, -0.0177721, -0.0311682, -0.0717223, -0.191907", \
                        "-0.0132362, -0.0143816, -0.0183055, -0.0314018, -0.0717681, -0.191868", \
                        "-0.0143131, -0.0154970, -0.0193110, -0.0320199, -0.0720364, -0.191971", \
                        "-0.0152927, -0.0165843, -0.0205261, -0.0330261, -0.0725568, -0.192180", \
                        "-0.0158545, -0.0172711, -0.0214855, -0.0342289, -0.0734448, -0.192580", \
                        "-0.0159986, -0.0175113, -0.0219651, -0.0351575, -0.0746136, -0.193332");
                }
                related_pin : "A";
                rise_power ("power_outputs_7_6") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.50000");
                    index_2("0.000500000, 0.00147641, 0.00435958, 0.0128730, 0.0380118, 0.112242");
                    values("0.0248300, 0.0269228, 0.0320170, 0.0460950, 0.0869696, 0.207303", \
                        "0.0244115, 0.0264010, 0.0316116, 0.0458867, 0.0868791, 0.207266", \
                        "0.0238793, 0.0257713, 0.0310076, 0.0455018, 0.0866999, 0.207187", \
                        "0.0234507, 0.0252651, 0.0303922, 0.0449290, 0.0863774, 0.207045", \
                        "0.0232004, 0.0249505, 0.0299475, 0.0443108, 0.0858563, 0.206782", \
                        "0.0230953, 0.0247786, 0.0296662, 0.0438433, 0.0852226, 0.206320", \
                        "0.0231293, 0.0247518, 0.0295340, 0.0435636, 0.0847161, 0.205695");
                }
            }
            max_capacitance : 0.0837068;
            max_transition : 1.50000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_6") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.50000");
                    index_2("0.000500000, 0.00147641, 0.00435958, 0.0128730, 0.0380118, 0.112242");
                    values("0.0364207, 0.0431643, 0.0600150, 0.105365, 0.236082, 0.619719", \
                        "0.0410457, 0.0479520, 0.0654688, 0.111337, 0.242140, 0.625768", \
                        "0.0526782, 0.0595302, 0.0775374, 0.124360, 0.255504, 0.639056", \
                        "0.0747957, 0.0845281, 0.105724, 0.153486, 0.285623, 0.669475", \
                        "0.101963, 0.117940, 0.153185, 0.219348, 0.354032, 0.738787", \
                        "0.128900, 0.155404, 0.213871, 0.323936, 0.510058, 0.897797", \
                        "0.131945, 0.176742, 0.275123, 0.459150, 0.767583, 1.26452");
                }
                cell_rise ("del_1_7_6") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.50000");
                    index_2("0.000500000, 0.00147641, 0.00435958, 0.0128730, 0.0380118, 0.112242");
                    values("0.0804395, 0.0982695, 0.140594, 0.254956, 0.585936, 1.55974", \
                        "0.0845116, 0.101570, 0.144702, 0.260594, 0.592364, 1.56643", \
                        "0.0975285, 0.113642, 0.156743, 0.274262, 0.607590, 1.58231", \
                        "0.132531, 0.147892, 0.189903, 0.307653, 0.642955, 1.61912", \
                        "0.211080, 0.230531, 0.273329, 0.389701, 0.725759, 1.70402", \
                        "0.346079, 0.379550, 0.451708, 0.586212, 0.920920, 1.90050", \
                        "0.577402, 0.635832, 0.761647, 0.991761, 1.37813, 2.35672");
                }
                fall_transition ("del_1_7_6") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.50000");
                    index_2("0.000500000, 0.00147641, 0.00435958, 0.0128730, 0.0380118, 0.112242");
                    values("0.0173505, 0.0243420, 0.0448822, 0.104971, 0.281349, 0.801395", \
                        "0.0173150, 0.0242422, 0.0446141, 0.104591, 0.281048, 0.801247", \
                        "0.0170272, 0.0238785, 0.0442271, 0.104063, 0.280412, 0.800728", \
                        "0.0257883, 0.0323508, 0.0476587, 0.103845, 0.280091, 0.800245", \
                        "0.0422707, 0.0520963, 0.0743360, 0.121354, 0.280500, 0.800147", \
                        "0.0749258, 0.0908369, 0.125157, 0.191502, 0.325738, 0.800261", \
                        "0.135878, 0.163025, 0.219443, 0.321679, 0.502117, 0.888733");
                }
                related_pin : "A";
                rise_transition ("del_1_7_6") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.50000");
                    index_2("0.000500000, 0.00147641, 0.00435958, 0.0128730, 0.0380118, 0.112242");
                    values("0.0480711, 0.0646834, 0.114857, 0.262586, 0.696548, 1.97606", \
                        "0.0476653, 0.0643470, 0.114562, 0.262203, 0.696172, 1.97582", \
                        "0.0471972, 0.0640528, 0.114304, 0.261931, 0.695827, 1.97545", \
                        "0.0475844, 0.0642404, 0.114270, 0.261845, 0.695701, 1.97524", \
                        "0.0659087, 0.0770188, 0.118140, 0.261873, 0.695691, 1.97518", \
                        "0.102625, 0.125034, 0.173836, 0.281496, 0.695695, 1.97519", \
                        "0.177538, 0.212382, 0.286221, 0.422312, 0.739047, 1.97519");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
