/* sky130_ar_sc_hd__ss_100C_1v60: characterised by Arlune char/char.tcl from extracted layout
   (ngspice, sky130 ss models, 100 C, 1.60 V). Do not edit: make lib. */
library ("sky130_ar_sc_hd__ss_100C_1v60") {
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
    in_place_swap_mode : "match_footprint";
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
    switching_power_split_model : "true";

    cell ("sky130_ar_sc_hd__stkinv_1") {
        leakage_power () {
            value : 0.00161595;
            when : "!A";
        }
        leakage_power () {
            value : 0.00275621;
            when : "A";
        }
        area : 5.00480;
        cell_footprint : "sky130_ar_sc_hd__stkinv";
        cell_leakage_power : 0.00218608;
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
            capacitance : 0.00459552;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.00462897;
            max_transition : 1.50000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.00456208;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_7_6") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.50000");
                    index_2("0.000500000, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883");
                    values("-0.00460875, -0.00558774, -0.00839817, -0.0160097, -0.0363731, -0.0907432", \
                        "-0.00459000, -0.00551937, -0.00827187, -0.0158484, -0.0361962, -0.0905607", \
                        "-0.00468211, -0.00557276, -0.00823646, -0.0157434, -0.0360566, -0.0904062", \
                        "-0.00494300, -0.00580217, -0.00837240, -0.0157613, -0.0360009, -0.0903165", \
                        "-0.00531363, -0.00618561, -0.00869520, -0.0159405, -0.0360492, -0.0902946", \
                        "-0.00565778, -0.00658416, -0.00913641, -0.0162960, -0.0362323, -0.0903500", \
                        "-0.00587222, -0.00685744, -0.00951621, -0.0167528, -0.0365820, -0.0905199");
                }
                related_pin : "A";
                rise_power ("power_outputs_7_6") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.50000");
                    index_2("0.000500000, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883");
                    values("0.0106905, 0.0118233, 0.0147431, 0.0224114, 0.0427945, 0.0971656", \
                        "0.0105633, 0.0117271, 0.0146907, 0.0223910, 0.0427911, 0.0971715", \
                        "0.0103591, 0.0115542, 0.0145784, 0.0223376, 0.0427718, 0.0971671", \
                        "0.0101429, 0.0113367, 0.0143962, 0.0222312, 0.0427262, 0.0971525", \
                        "0.00998345, 0.0111474, 0.0141777, 0.0220502, 0.0426283, 0.0971124", \
                        "0.00987995, 0.0110163, 0.0139954, 0.0218263, 0.0424519, 0.0970229", \
                        "0.00982095, 0.0109345, 0.0138739, 0.0216402, 0.0422252, 0.0968580");
                }
            }
            max_capacitance : 0.0272245;
            max_transition : 1.50000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_6") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.50000");
                    index_2("0.000500000, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883");
                    values("0.0703628, 0.0870718, 0.128570, 0.236681, 0.523261, 1.28698", \
                        "0.0767682, 0.0941407, 0.136422, 0.244992, 0.531770, 1.29557", \
                        "0.0898978, 0.107838, 0.151351, 0.260821, 0.547985, 1.31193", \
                        "0.119978, 0.138310, 0.183074, 0.294078, 0.582056, 1.34627", \
                        "0.181664, 0.206699, 0.255798, 0.368488, 0.658049, 1.42301", \
                        "0.272257, 0.314537, 0.397381, 0.539869, 0.831525, 1.59799", \
                        "0.395325, 0.467669, 0.608861, 0.850432, 1.23135, 2.00026");
                }
                cell_rise ("del_1_7_6") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.50000");
                    index_2("0.000500000, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883");
                    values("0.151603, 0.188103, 0.280426, 0.521817, 1.16266, 2.87142", \
                        "0.155346, 0.192833, 0.286518, 0.528766, 1.16992, 2.87880", \
                        "0.166703, 0.204961, 0.300419, 0.544422, 1.18646, 2.89558", \
                        "0.199468, 0.237383, 0.333744, 0.580018, 1.22395, 2.93394", \
                        "0.283598, 0.320520, 0.415912, 0.663300, 1.30981, 3.02168", \
                        "0.467692, 0.516382, 0.614765, 0.860804, 1.50876, 3.22332", \
                        "0.787004, 0.873598, 1.04065, 1.32591, 1.97251, 3.68896");
                }
                fall_transition ("del_1_7_6") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.50000");
                    index_2("0.000500000, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883");
                    values("0.0449711, 0.0652587, 0.119274, 0.263075, 0.646615, 1.67059", \
                        "0.0449572, 0.0652162, 0.119207, 0.263017, 0.646584, 1.67058", \
                        "0.0449007, 0.0650925, 0.118982, 0.262768, 0.646410, 1.67050", \
                        "0.0448527, 0.0648266, 0.118664, 0.262378, 0.646005, 1.67020", \
                        "0.0666699, 0.0821067, 0.124589, 0.262223, 0.645767, 1.66990", \
                        "0.113503, 0.138210, 0.188227, 0.293728, 0.645887, 1.66981", \
                        "0.205023, 0.244865, 0.322022, 0.459374, 0.733642, 1.66989");
                }
                related_pin : "A";
                rise_transition ("del_1_7_6") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.50000");
                    index_2("0.000500000, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883");
                    values("0.104732, 0.148732, 0.265942, 0.577504, 1.40752, 3.62267", \
                        "0.104352, 0.148245, 0.265329, 0.576872, 1.40705, 3.62243", \
                        "0.103869, 0.147796, 0.264858, 0.576310, 1.40643, 3.62191", \
                        "0.103702, 0.147609, 0.264682, 0.576103, 1.40613, 3.62151", \
                        "0.105201, 0.148073, 0.264668, 0.576047, 1.40605, 3.62135", \
                        "0.154427, 0.182439, 0.275816, 0.576067, 1.40602, 3.62130", \
                        "0.256549, 0.307884, 0.407373, 0.626430, 1.40603, 3.62130");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("sky130_ar_sc_hd__stkinv_2") {
        leakage_power () {
            value : 0.00131694;
            when : "!A";
        }
        leakage_power () {
            value : 0.00108047;
            when : "A";
        }
        area : 7.50720;
        cell_footprint : "sky130_ar_sc_hd__stkinv";
        cell_leakage_power : 0.00119871;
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
            capacitance : 0.00903194;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.00909756;
            max_transition : 1.50000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.00896631;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_7_6") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.50000");
                    index_2("0.000500000, 0.00147641, 0.00435958, 0.0128730, 0.0380118, 0.112242");
                    values("-0.00976995, -0.0106554, -0.0141087, -0.0249386, -0.0571236, -0.152170", \
                        "-0.00983498, -0.0107017, -0.0139899, -0.0246974, -0.0568331, -0.151862", \
                        "-0.0100935, -0.0109546, -0.0140728, -0.0245650, -0.0565931, -0.151582", \
                        "-0.0106087, -0.0114958, -0.0144960, -0.0247084, -0.0565254, -0.151420", \
                        "-0.0112578, -0.0122183, -0.0152487, -0.0252089, -0.0566906, -0.151398", \
                        "-0.0118140, -0.0128741, -0.0160801, -0.0260344, -0.0571612, -0.151546", \
                        "-0.0121297, -0.0132740, -0.0166780, -0.0269060, -0.0579583, -0.151947");
                }
                related_pin : "A";
                rise_power ("power_outputs_7_6") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.50000");
                    index_2("0.000500000, 0.00147641, 0.00435958, 0.0128730, 0.0380118, 0.112242");
                    values("0.0193637, 0.0209403, 0.0248220, 0.0358616, 0.0681216, 0.163181", \
                        "0.0191225, 0.0206692, 0.0246555, 0.0357938, 0.0681026, 0.163183", \
                        "0.0187430, 0.0202569, 0.0243508, 0.0356433, 0.0680473, 0.163169", \
                        "0.0183657, 0.0198357, 0.0239344, 0.0353657, 0.0679290, 0.163131", \
                        "0.0181141, 0.0195293, 0.0235348, 0.0349545, 0.0676869, 0.163038", \
                        "0.0179667, 0.0193312, 0.0232455, 0.0345310, 0.0672915, 0.162831", \
                        "0.0179048, 0.0192219, 0.0230603, 0.0342233, 0.0668454, 0.162470");
                }
            }
            max_capacitance : 0.0549499;
            max_transition : 1.50000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_6") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.50000");
                    index_2("0.000500000, 0.00147641, 0.00435958, 0.0128730, 0.0380118, 0.112242");
                    values("0.0577034, 0.0694102, 0.0977310, 0.175906, 0.403102, 1.07160", \
                        "0.0633873, 0.0752188, 0.104632, 0.183597, 0.411098, 1.07971", \
                        "0.0759154, 0.0878158, 0.118443, 0.198846, 0.426961, 1.09576", \
                        "0.106028, 0.117700, 0.149062, 0.231346, 0.460725, 1.12992", \
                        "0.158606, 0.177765, 0.219552, 0.304807, 0.536235, 1.20648", \
                        "0.232859, 0.265106, 0.335666, 0.466515, 0.709008, 1.38117", \
                        "0.327057, 0.382479, 0.503130, 0.725732, 1.09351, 1.78298");
                }
                cell_rise ("del_1_7_6") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.50000");
                    index_2("0.000500000, 0.00147641, 0.00435958, 0.0128730, 0.0380118, 0.112242");
                    values("0.121758, 0.147790, 0.210256, 0.384242, 0.891585, 2.38594", \
                        "0.125616, 0.151203, 0.215290, 0.390761, 0.898642, 2.39313", \
                        "0.137598, 0.162387, 0.227796, 0.405623, 0.914903, 2.40979", \
                        "0.171389, 0.195164, 0.260207, 0.440052, 0.951824, 2.44795", \
                        "0.256164, 0.279305, 0.342820, 0.522432, 1.03682, 2.53531", \
                        "0.423164, 0.460673, 0.541534, 0.720227, 1.23502, 2.73644", \
                        "0.706447, 0.773438, 0.917057, 1.17883, 1.69882, 3.20151");
                }
                fall_transition ("del_1_7_6") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.50000");
                    index_2("0.000500000, 0.00147641, 0.00435958, 0.0128730, 0.0380118, 0.112242");
                    values("0.0301720, 0.0421637, 0.0774823, 0.181059, 0.485900, 1.38549", \
                        "0.0301626, 0.0421416, 0.0774088, 0.180975, 0.485852, 1.38547", \
                        "0.0301247, 0.0420708, 0.0772225, 0.180696, 0.485631, 1.38536", \
                        "0.0318707, 0.0422188, 0.0769035, 0.180331, 0.485199, 1.38502", \
                        "0.0523856, 0.0642901, 0.0908726, 0.181233, 0.485008, 1.38471", \
                        "0.0912277, 0.109910, 0.151112, 0.233004, 0.490288, 1.38466", \
                        "0.167919, 0.199165, 0.265092, 0.387980, 0.615728, 1.39081");
                }
                related_pin : "A";
                rise_transition ("del_1_7_6") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.50000");
                    index_2("0.000500000, 0.00147641, 0.00435958, 0.0128730, 0.0380118, 0.112242");
                    values("0.0727735, 0.0981471, 0.174357, 0.398243, 1.05621, 2.99654", \
                        "0.0723677, 0.0978006, 0.173891, 0.397639, 1.05567, 2.99623", \
                        "0.0717550, 0.0974004, 0.173528, 0.397199, 1.05510, 2.99569", \
                        "0.0716497, 0.0972909, 0.173381, 0.397038, 1.05487, 2.99533", \
                        "0.0761286, 0.0989984, 0.173636, 0.396997, 1.05482, 2.99520", \
                        "0.123678, 0.149367, 0.201035, 0.398188, 1.05480, 2.99518", \
                        "0.207768, 0.247576, 0.333066, 0.491787, 1.05796, 2.99516");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
