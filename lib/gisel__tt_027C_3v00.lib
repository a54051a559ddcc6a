/* written by gisel characterise (make lib); edit the cell plans and gisel/characterise, not this file */
library ("gisel__tt_027C_3v00") {
    technology ("cmos");
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    nom_process : 1;
    nom_voltage : 3;
    nom_temperature : 27;
    operating_conditions ("tt_027C_3v00") {
        process : 1;
        voltage : 3;
        temperature : 27;
    }
    default_operating_conditions : "tt_027C_3v00";
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    default_max_transition : 2;
    default_cell_leakage_power : 0;
    default_fanout_load : 1;
    default_inout_pin_cap : 0;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 3);
    voltage_map ("VPWR", 3);
    lu_table_template ("gisel_delay_6x6_1_80") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.05, 0.1, 0.2, 0.5, 1, 2");
        index_2 ("0.001, 0.003, 0.008, 0.02, 0.04, 0.08");
    }
    power_lut_template ("gisel_energy_6x6_1_80") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.05, 0.1, 0.2, 0.5, 1, 2");
        index_2 ("0.001, 0.003, 0.008, 0.02, 0.04, 0.08");
    }
    lu_table_template ("gisel_delay_6x6_2_160") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.05, 0.1, 0.2, 0.5, 1, 2");
        index_2 ("0.002, 0.006, 0.016, 0.04, 0.08, 0.16");
    }
    power_lut_template ("gisel_energy_6x6_2_160") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.05, 0.1, 0.2, 0.5, 1, 2");
        index_2 ("0.002, 0.006, 0.016, 0.04, 0.08, 0.16");
    }
    lu_table_template ("gisel_delay_6x6_4_320") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.05, 0.1, 0.2, 0.5, 1, 2");
        index_2 ("0.004, 0.012, 0.032, 0.08, 0.16, 0.32");
    }
    power_lut_template ("gisel_energy_6x6_4_320") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.05, 0.1, 0.2, 0.5, 1, 2");
        index_2 ("0.004, 0.012, 0.032, 0.08, 0.16, 0.32");
    }
    cell ("gisel_inv_1") {
        area : 5.8608;
        cell_leakage_power : 0.00556191;
        leakage_power () {
            when : "!A";
            value : 0.0110961;
        }
        leakage_power () {
            when : "A";
            value : 2.76862e-05;
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
            physical_connection : device_layer;
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
            physical_connection : device_layer;
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("A") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00475432;
            rise_capacitance : 0.00475007;
            fall_capacitance : 0.00475858;
            max_transition : 2;
        }
        pin ("Y") {
            direction : output;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "!A";
            max_capacitance : 0.08;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("gisel_delay_6x6_1_80") {
                    index_1 ("0.05, 0.1, 0.2, 0.5, 1, 2");
                    index_2 ("0.001, 0.003, 0.008, 0.02, 0.04, 0.08");
                    values ("0.0557391, 0.0738276, 0.117592, 0.219249, 0.386314, 0.719016",
                        "0.0722714, 0.0915808, 0.134441, 0.236094, 0.403514, 0.736545",
                        "0.0931959, 0.120592, 0.171235, 0.271572, 0.438741, 0.771909",
                        "0.140443, 0.178147, 0.252417, 0.382242, 0.549129, 0.880615",
                        "0.202871, 0.252583, 0.347702, 0.519175, 0.732998, 1.06758",
                        "0.305811, 0.372497, 0.498817, 0.719434, 1.00192, 1.43432");
                }
                cell_fall ("gisel_delay_6x6_1_80") {
                    index_1 ("0.05, 0.1, 0.2, 0.5, 1, 2");
                    index_2 ("0.001, 0.003, 0.008, 0.02, 0.04, 0.08");
                    values ("0.0491307, 0.0645183, 0.101221, 0.186155, 0.325916, 0.604452",
                        "0.0583159, 0.0777383, 0.114761, 0.199945, 0.340008, 0.618776",
                        "0.0660611, 0.0921328, 0.1415, 0.228695, 0.368724, 0.647616",
                        "0.0723638, 0.109504, 0.180905, 0.306517, 0.458369, 0.736047",
                        "0.06509, 0.11451, 0.208645, 0.373887, 0.58096, 0.888149",
                        "0.0293432, 0.0952496, 0.220749, 0.438951, 0.711171, 1.12963");
                }
                rise_transition ("gisel_delay_6x6_1_80") {
                    index_1 ("0.05, 0.1, 0.2, 0.5, 1, 2");
                    index_2 ("0.001, 0.003, 0.008, 0.02, 0.04, 0.08");
                    values ("0.0355664, 0.0592158, 0.118488, 0.260835, 0.498118, 0.972702",
                        "0.0475239, 0.0649744, 0.1185, 0.260823, 0.498119, 0.972699",
                        "0.0672202, 0.0898291, 0.133061, 0.261456, 0.498115, 0.972704",
                        "0.103047, 0.134306, 0.196917, 0.308019, 0.511022, 0.972701",
                        "0.155339, 0.193608, 0.270713, 0.414795, 0.599239, 1.00237",
                        "0.244047, 0.295538, 0.392383, 0.571235, 0.808504, 1.18135");
                }
                fall_transition ("gisel_delay_6x6_1_80") {
                    index_1 ("0.05, 0.1, 0.2, 0.5, 1, 2");
                    index_2 ("0.001, 0.003, 0.008, 0.02, 0.04, 0.08");
                    values ("0.0284171, 0.0451799, 0.0908596, 0.200527, 0.38344, 0.749277",
                        "0.041231, 0.053961, 0.0926231, 0.200546, 0.383434, 0.749276",
                        "0.0586529, 0.0775728, 0.112715, 0.205024, 0.383437, 0.749277",
                        "0.0994201, 0.125934, 0.178062, 0.269779, 0.412734, 0.750525",
                        "0.155192, 0.191248, 0.258111, 0.378986, 0.53124, 0.814255",
                        "0.2479, 0.298803, 0.390753, 0.545583, 0.745114, 1.0536");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("gisel_energy_6x6_1_80") {
                    index_1 ("0.05, 0.1, 0.2, 0.5, 1, 2");
                    index_2 ("0.001, 0.003, 0.008, 0.02, 0.04, 0.08");
                    values ("0.0334221, 0.0343232, 0.0356381, 0.0367859, 0.0373573, 0.0376287",
                        "0.0336468, 0.0340007, 0.0349197, 0.036098, 0.0368957, 0.0374323",
                        "0.0356288, 0.0353585, 0.035263, 0.0358233, 0.0365259, 0.037149",
                        "0.0436906, 0.0424174, 0.0406113, 0.0388194, 0.0379774, 0.0377207",
                        "0.0590257, 0.0567619, 0.0531066, 0.0484773, 0.0448566, 0.041954",
                        "0.0914035, 0.0880448, 0.0819848, 0.0732885, 0.0652394, 0.056982");
                }
                fall_power ("gisel_energy_6x6_1_80") {
                    index_1 ("0.05, 0.1, 0.2, 0.5, 1, 2");
                    index_2 ("0.001, 0.003, 0.008, 0.02, 0.04, 0.08");
                    values ("-0.0106426, -0.00958621, -0.00827752, -0.00728667, -0.0068346, -0.0065795",
                        "-0.0109084, -0.0102655, -0.00911942, -0.00791523, -0.00724702, -0.00683195",
                        "-0.00954781, -0.00958794, -0.00920053, -0.00831842, -0.00760914, -0.00707865",
                        "-0.00199141, -0.00327578, -0.00489101, -0.0061119, -0.00650662, -0.00656845",
                        "0.0131679, 0.0107476, 0.00685734, 0.002391, -0.000665397, -0.00293706",
                        "0.0454495, 0.0418828, 0.0353298, 0.0259195, 0.0178792, 0.0103518");
                }
            }
        }
    }
    cell ("gisel_inv_2") {
        area : 9.768;
        cell_leakage_power : 0.0111237;
        leakage_power () {
            when : "!A";
            value : 0.0221919;
        }
        leakage_power () {
            when : "A";
            value : 5.54974e-05;
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
            physical_connection : device_layer;
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
            physical_connection : device_layer;
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("A") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00895264;
            rise_capacitance : 0.00894777;
            fall_capacitance : 0.0089575;
            max_transition : 2;
        }
        pin ("Y") {
            direction : output;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "!A";
            max_capacitance : 0.16;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("gisel_delay_6x6_2_160") {
                    index_1 ("0.05, 0.1, 0.2, 0.5, 1, 2");
                    index_2 ("0.002, 0.006, 0.016, 0.04, 0.08, 0.16");
                    values ("0.0500402, 0.0680619, 0.111848, 0.213459, 0.380487, 0.713155",
                        "0.0647623, 0.0861223, 0.128847, 0.230398, 0.397746, 0.730721",
                        "0.0835711, 0.11284, 0.165776, 0.266019, 0.433076, 0.766152",
                        "0.127556, 0.167797, 0.244311, 0.376314, 0.543667, 0.875009",
                        "0.18591, 0.239295, 0.337658, 0.511468, 0.726995, 1.06214",
                        "0.28325, 0.354882, 0.485871, 0.709848, 0.994143, 1.42828");
                }
                cell_fall ("gisel_delay_6x6_2_160") {
                    index_1 ("0.05, 0.1, 0.2, 0.5, 1, 2");
                    index_2 ("0.002, 0.006, 0.016, 0.04, 0.08, 0.16");
                    values ("0.0437491, 0.0592419, 0.0960572, 0.181011, 0.320759, 0.599282",
                        "0.0506985, 0.071696, 0.109683, 0.194847, 0.334882, 0.613624",
                        "0.0564508, 0.0843239, 0.135632, 0.223688, 0.363655, 0.642498",
                        "0.0589874, 0.0988841, 0.17276, 0.300442, 0.453447, 0.731022",
                        "0.047572, 0.100695, 0.198325, 0.366132, 0.574814, 0.883248",
                        "0.00633163, 0.0771178, 0.207306, 0.429141, 0.703357, 1.12345");
                }
                rise_transition ("gisel_delay_6x6_2_160") {
                    index_1 ("0.05, 0.1, 0.2, 0.5, 1, 2");
                    index_2 ("0.002, 0.006, 0.016, 0.04, 0.08, 0.16");
                    values ("0.0301095, 0.0525543, 0.111802, 0.254141, 0.491427, 0.966011",
                        "0.0437736, 0.0598554, 0.112091, 0.254132, 0.491428, 0.96601",
                        "0.0593898, 0.0838662, 0.127838, 0.255067, 0.491422, 0.966013",
                        "0.0930615, 0.125828, 0.190519, 0.302836, 0.504987, 0.966012",
                        "0.142352, 0.183449, 0.262553, 0.408757, 0.594025, 0.996374",
                        "0.226212, 0.282003, 0.382545, 0.563456, 0.802392, 1.17612");
                }
                fall_transition ("gisel_delay_6x6_2_160") {
                    index_1 ("0.05, 0.1, 0.2, 0.5, 1, 2");
                    index_2 ("0.002, 0.006, 0.016, 0.04, 0.08, 0.16");
                    values ("0.0246589, 0.0402275, 0.0857095, 0.195391, 0.378277, 0.744119",
                        "0.0367043, 0.0504185, 0.0880397, 0.195376, 0.378285, 0.744122",
                        "0.0525141, 0.0728143, 0.10926, 0.200419, 0.378285, 0.744121",
                        "0.0908744, 0.119277, 0.172977, 0.266367, 0.408529, 0.745535",
                        "0.143313, 0.182408, 0.251718, 0.37416, 0.52762, 0.810086",
                        "0.231055, 0.286325, 0.382198, 0.539496, 0.740229, 1.04995");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("gisel_energy_6x6_2_160") {
                    index_1 ("0.05, 0.1, 0.2, 0.5, 1, 2");
                    index_2 ("0.002, 0.006, 0.016, 0.04, 0.08, 0.16");
                    values ("0.0588533, 0.0606841, 0.0633447, 0.0656131, 0.0667172, 0.0672334",
                        "0.0598591, 0.0603623, 0.0620931, 0.0643537, 0.065871, 0.0668877",
                        "0.0642251, 0.0634717, 0.0630451, 0.0639742, 0.065248, 0.0663963",
                        "0.0810373, 0.0781188, 0.0741526, 0.0702785, 0.0684034, 0.0677137",
                        "0.112337, 0.107341, 0.0995256, 0.0898761, 0.0823927, 0.076381",
                        "0.177729, 0.170517, 0.157787, 0.139848, 0.123431, 0.106668");
                }
                fall_power ("gisel_energy_6x6_2_160") {
                    index_1 ("0.05, 0.1, 0.2, 0.5, 1, 2");
                    index_2 ("0.002, 0.006, 0.016, 0.04, 0.08, 0.16");
                    values ("-0.0253096, -0.0230309, -0.0202415, -0.0182245, -0.0173338, -0.0168394",
                        "-0.0253308, -0.0241112, -0.0218066, -0.0194144, -0.0181089, -0.0173106",
                        "-0.0219963, -0.0223197, -0.0217406, -0.0200969, -0.0187511, -0.0177533",
                        "-0.00593774, -0.00895344, -0.0126297, -0.0153912, -0.0163538, -0.0166065",
                        "0.0251087, 0.0197688, 0.0113843, 0.00195367, -0.00443196, -0.00918111",
                        "0.0903728, 0.0827149, 0.0689588, 0.0494709, 0.0329867, 0.0176363");
                }
            }
        }
    }
    cell ("gisel_inv_4") {
        area : 15.6288;
        cell_leakage_power : 0.0222475;
        leakage_power () {
            when : "!A";
            value : 0.0443844;
        }
        leakage_power () {
            when : "A";
            value : 0.000110651;
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
            physical_connection : device_layer;
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
            physical_connection : device_layer;
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("A") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0174931;
            rise_capacitance : 0.017485;
            fall_capacitance : 0.0175013;
            max_transition : 2;
        }
        pin ("Y") {
            direction : output;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "!A";
            max_capacitance : 0.32;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("gisel_delay_6x6_4_320") {
                    index_1 ("0.05, 0.1, 0.2, 0.5, 1, 2");
                    index_2 ("0.004, 0.012, 0.032, 0.08, 0.16, 0.32");
                    values ("0.0498888, 0.0678762, 0.111603, 0.21318, 0.380182, 0.712839",
                        "0.0645985, 0.0859565, 0.128644, 0.230146, 0.397461, 0.730416",
                        "0.0834479, 0.112681, 0.16558, 0.2658, 0.432821, 0.765865",
                        "0.127486, 0.167694, 0.244163, 0.376125, 0.543456, 0.874763",
                        "0.185877, 0.239228, 0.337551, 0.511314, 0.726807, 1.06193",
                        "0.283263, 0.354853, 0.485799, 0.709734, 0.993991, 1.42809");
                }
                cell_fall ("gisel_delay_6x6_4_320") {
                    index_1 ("0.05, 0.1, 0.2, 0.5, 1, 2");
                    index_2 ("0.004, 0.012, 0.032, 0.08, 0.16, 0.32");
                    values ("0.043586, 0.0590502, 0.0958248, 0.18075, 0.320486, 0.599002",
                        "0.0505425, 0.071505, 0.109474, 0.194603, 0.334619, 0.61335",
                        "0.0563342, 0.0841696, 0.135434, 0.223466, 0.363409, 0.642235",
                        "0.0589143, 0.0987803, 0.172617, 0.300249, 0.453232, 0.730781",
                        "0.0475365, 0.100626, 0.198218, 0.365981, 0.574624, 0.883031",
                        "0.00634078, 0.0770851, 0.207232, 0.429027, 0.703208, 1.12326");
                }
                rise_transition ("gisel_delay_6x6_4_320") {
                    index_1 ("0.05, 0.1, 0.2, 0.5, 1, 2");
                    index_2 ("0.004, 0.012, 0.032, 0.08, 0.16, 0.32");
                    values ("0.0302464, 0.052597, 0.111823, 0.254193, 0.491467, 0.966059",
                        "0.0438326, 0.0599357, 0.112175, 0.254176, 0.491474, 0.966055",
                        "0.0594054, 0.0838788, 0.127902, 0.25513, 0.491469, 0.966059",
                        "0.093138, 0.125875, 0.190534, 0.302885, 0.505052, 0.966058",
                        "0.142458, 0.18353, 0.262599, 0.408771, 0.59407, 0.996435",
                        "0.226354, 0.282111, 0.382621, 0.563496, 0.802407, 1.17616");
                }
                fall_transition ("gisel_delay_6x6_4_320") {
                    index_1 ("0.05, 0.1, 0.2, 0.5, 1, 2");
                    index_2 ("0.004, 0.012, 0.032, 0.08, 0.16, 0.32");
                    values ("0.0247291, 0.040302, 0.0857484, 0.195426, 0.37831, 0.744154",
                        "0.0367425, 0.0504833, 0.0881014, 0.195414, 0.378322, 0.744158",
                        "0.052565, 0.0728505, 0.109308, 0.20048, 0.378321, 0.744158",
                        "0.0909507, 0.119345, 0.173017, 0.266406, 0.408587, 0.745579",
                        "0.143424, 0.182495, 0.251781, 0.3742, 0.527655, 0.810143",
                        "0.231203, 0.28644, 0.382282, 0.539555, 0.740271, 1.04998");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("gisel_energy_6x6_4_320") {
                    index_1 ("0.05, 0.1, 0.2, 0.5, 1, 2");
                    index_2 ("0.004, 0.012, 0.032, 0.08, 0.16, 0.32");
                    values ("0.116026, 0.119588, 0.124788, 0.12924, 0.1314, 0.132418",
                        "0.118038, 0.119, 0.122368, 0.126778, 0.129741, 0.131717",
                        "0.126772, 0.125243, 0.12434, 0.126099, 0.128563, 0.130783",
                        "0.160396, 0.154551, 0.146599, 0.138799, 0.13498, 0.133538",
                        "0.222991, 0.212999, 0.19736, 0.178037, 0.163028, 0.150921",
                        "0.353769, 0.339348, 0.313889, 0.277999, 0.245147, 0.211572");
                }
                fall_power ("gisel_energy_6x6_4_320") {
                    index_1 ("0.05, 0.1, 0.2, 0.5, 1, 2");
                    index_2 ("0.004, 0.012, 0.032, 0.08, 0.16, 0.32");
                    values ("-0.0488922, -0.044417, -0.0389441, -0.0349844, -0.0332335, -0.0322608",
                        "-0.048904, -0.0465288, -0.0420037, -0.0373154, -0.0347523, -0.0331838",
                        "-0.0422324, -0.0429014, -0.041808, -0.0386161, -0.0359881, -0.0340395",
                        "-0.0101091, -0.0161491, -0.0235277, -0.0291112, -0.0311064, -0.0316813",
                        "0.0519798, 0.0412991, 0.0245207, 0.00562771, -0.0071941, -0.0167625",
                        "0.182501, 0.167189, 0.139676, 0.100688, 0.0676933, 0.036942");
                }
            }
        }
    }
    cell ("gisel_tap_1") {
        area : 3.9072;
        dont_use : true;
        cell_leakage_power : 0;
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
    }
    cell ("gisel_fill_1") {
        area : 1.9536;
        dont_use : true;
        cell_leakage_power : 0;
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
            physical_connection : device_layer;
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
            physical_connection : device_layer;
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
    }
    cell ("gisel_fill_2") {
        area : 3.9072;
        dont_use : true;
        cell_leakage_power : 0;
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
            physical_connection : device_layer;
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
            physical_connection : device_layer;
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
    }
    cell ("gisel_fill_4") {
        area : 7.8144;
        dont_use : true;
        cell_leakage_power : 0;
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
            physical_connection : device_layer;
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
            physical_connection : device_layer;
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
    }
}
