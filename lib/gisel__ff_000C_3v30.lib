/* written by gisel characterise (make lib); edit the cell plans and gisel/characterise, not this file */
library ("gisel__ff_000C_3v30") {
    technology ("cmos");
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    nom_process : 1;
    nom_voltage : 3.3;
    nom_temperature : 0;
    operating_conditions ("ff_000C_3v30") {
        process : 1;
        voltage : 3.3;
        temperature : 0;
    }
    default_operating_conditions : "ff_000C_3v30";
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
    voltage_map ("VPB", 3.3);
    voltage_map ("VPWR", 3.3);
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
        cell_leakage_power : 0.0038915;
        leakage_power () {
            when : "!A";
            value : 0.00776521;
        }
        leakage_power () {
            when : "A";
            value : 1.7792e-05;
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
            capacitance : 0.00487781;
            rise_capacitance : 0.00486764;
            fall_capacitance : 0.00488798;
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
                    values ("0.0463466, 0.0601893, 0.0943771, 0.174465, 0.306086, 0.567999",
                        "0.0593077, 0.0770274, 0.110834, 0.190303, 0.321959, 0.584051",
                        "0.07824, 0.100577, 0.144569, 0.224553, 0.355195, 0.616867",
                        "0.123984, 0.155125, 0.214761, 0.323971, 0.461811, 0.719932",
                        "0.184959, 0.226737, 0.305457, 0.443365, 0.622851, 0.900536",
                        "0.288473, 0.344609, 0.45053, 0.632631, 0.859511, 1.22059");
                }
                cell_fall ("gisel_delay_6x6_1_80") {
                    index_1 ("0.05, 0.1, 0.2, 0.5, 1, 2");
                    index_2 ("0.001, 0.003, 0.008, 0.02, 0.04, 0.08");
                    values ("0.0407596, 0.0532054, 0.0829699, 0.152162, 0.265949, 0.492591",
                        "0.045445, 0.0628432, 0.0953001, 0.164298, 0.278186, 0.504957",
                        "0.0490938, 0.0713898, 0.114799, 0.190369, 0.303654, 0.530168",
                        "0.0466609, 0.0783839, 0.139159, 0.247461, 0.383986, 0.609226",
                        "0.0281503, 0.0700486, 0.150059, 0.290427, 0.468394, 0.744141",
                        "-0.0257664, 0.0296003, 0.135481, 0.320578, 0.55171, 0.910223");
                }
                rise_transition ("gisel_delay_6x6_1_80") {
                    index_1 ("0.05, 0.1, 0.2, 0.5, 1, 2");
                    index_2 ("0.001, 0.003, 0.008, 0.02, 0.04, 0.08");
                    values ("0.030504, 0.0463836, 0.0929784, 0.20515, 0.392184, 0.76625",
                        "0.0441976, 0.0566185, 0.0955364, 0.205166, 0.392178, 0.766249",
                        "0.0575833, 0.0775129, 0.114816, 0.210208, 0.392178, 0.766247",
                        "0.094701, 0.119189, 0.170237, 0.266381, 0.419706, 0.767581",
                        "0.147461, 0.180255, 0.241645, 0.359407, 0.51827, 0.824666",
                        "0.237522, 0.282646, 0.365905, 0.508037, 0.70159, 1.02169");
                }
                fall_transition ("gisel_delay_6x6_1_80") {
                    index_1 ("0.05, 0.1, 0.2, 0.5, 1, 2");
                    index_2 ("0.001, 0.003, 0.008, 0.02, 0.04, 0.08");
                    values ("0.0252962, 0.037248, 0.072633, 0.160699, 0.307625, 0.601526",
                        "0.0371251, 0.0495051, 0.0778134, 0.160692, 0.307628, 0.601523",
                        "0.0536291, 0.0699674, 0.10242, 0.171554, 0.307976, 0.60153",
                        "0.0951562, 0.118319, 0.161902, 0.243256, 0.355047, 0.611574",
                        "0.15224, 0.184649, 0.243075, 0.343822, 0.47808, 0.702222",
                        "0.249363, 0.295316, 0.377751, 0.512109, 0.677485, 0.947768");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("gisel_energy_6x6_1_80") {
                    index_1 ("0.05, 0.1, 0.2, 0.5, 1, 2");
                    index_2 ("0.001, 0.003, 0.008, 0.02, 0.04, 0.08");
                    values ("0.0410291, 0.0418218, 0.0432473, 0.0447669, 0.0456225, 0.0460814",
                        "0.0429309, 0.0427577, 0.0431987, 0.0442165, 0.045139, 0.0458548",
                        "0.0484237, 0.04742, 0.0461339, 0.045472, 0.0455785, 0.0459507",
                        "0.0679485, 0.0653995, 0.0613662, 0.0564087, 0.0528126, 0.0501735",
                        "0.102874, 0.0990578, 0.0921901, 0.0824634, 0.0736424, 0.0649833",
                        "0.174557, 0.169514, 0.15961, 0.143497, 0.127061, 0.108169");
                }
                fall_power ("gisel_energy_6x6_1_80") {
                    index_1 ("0.05, 0.1, 0.2, 0.5, 1, 2");
                    index_2 ("0.001, 0.003, 0.008, 0.02, 0.04, 0.08");
                    values ("-0.0138113, -0.0127507, -0.011247, -0.00992935, -0.009274, -0.00888849",
                        "-0.0127996, -0.0125242, -0.0116686, -0.0104639, -0.00968197, -0.00915879",
                        "-0.00812885, -0.00897644, -0.00969077, -0.00972141, -0.00941368, -0.00907939",
                        "0.0107212, 0.00793329, 0.0036856, -0.000784087, -0.0035913, -0.0055864",
                        "0.0452812, 0.0410182, 0.0333412, 0.0228563, 0.0144193, 0.00690835",
                        "0.11669, 0.110991, 0.0998409, 0.0816476, 0.0636624, 0.0449778");
                }
            }
        }
    }
    cell ("gisel_inv_2") {
        area : 9.768;
        cell_leakage_power : 0.00778301;
        leakage_power () {
            when : "!A";
            value : 0.0155304;
        }
        leakage_power () {
            when : "A";
            value : 3.56756e-05;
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
            capacitance : 0.00918875;
            rise_capacitance : 0.00915752;
            fall_capacitance : 0.00921998;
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
                    values ("0.0423808, 0.0560856, 0.0902154, 0.170242, 0.301816, 0.563694",
                        "0.0534086, 0.0722794, 0.10685, 0.18618, 0.317758, 0.579787",
                        "0.0712534, 0.0947337, 0.139999, 0.220578, 0.3511, 0.612675",
                        "0.114127, 0.147388, 0.20882, 0.319299, 0.457903, 0.715892",
                        "0.171848, 0.21654, 0.297946, 0.437684, 0.618149, 0.896639",
                        "0.271098, 0.331034, 0.440612, 0.625499, 0.853803, 1.21587");
                }
                cell_fall ("gisel_delay_6x6_2_160") {
                    index_1 ("0.05, 0.1, 0.2, 0.5, 1, 2");
                    index_2 ("0.002, 0.006, 0.016, 0.04, 0.08, 0.16");
                    values ("0.0358664, 0.0492609, 0.0790576, 0.14825, 0.26202, 0.488646",
                        "0.039403, 0.0578837, 0.0915091, 0.160442, 0.274292, 0.501033",
                        "0.041607, 0.0653074, 0.110011, 0.186623, 0.299828, 0.526285",
                        "0.0362399, 0.0701112, 0.132859, 0.242574, 0.380059, 0.605446",
                        "0.0146142, 0.0593463, 0.142022, 0.284436, 0.463481, 0.740191",
                        "-0.0433738, 0.0156543, 0.125077, 0.312941, 0.545669, 0.905297");
                }
                rise_transition ("gisel_delay_6x6_2_160") {
                    index_1 ("0.05, 0.1, 0.2, 0.5, 1, 2");
                    index_2 ("0.002, 0.006, 0.016, 0.04, 0.08, 0.16");
                    values ("0.0270113, 0.0423098, 0.0881483, 0.200323, 0.387335, 0.761404",
                        "0.0391838, 0.0532699, 0.0913392, 0.20031, 0.387339, 0.761405",
                        "0.0516531, 0.0725619, 0.111105, 0.205831, 0.387339, 0.761406",
                        "0.087073, 0.113169, 0.165179, 0.26262, 0.415524, 0.762873",
                        "0.136972, 0.17236, 0.235873, 0.354625, 0.514454, 0.820487",
                        "0.223194, 0.271733, 0.358285, 0.502517, 0.69679, 1.01784");
                }
                fall_transition ("gisel_delay_6x6_2_160") {
                    index_1 ("0.05, 0.1, 0.2, 0.5, 1, 2");
                    index_2 ("0.002, 0.006, 0.016, 0.04, 0.08, 0.16");
                    values ("0.0227927, 0.0342194, 0.0688274, 0.156899, 0.303807, 0.59772",
                        "0.0333269, 0.0468865, 0.0747088, 0.156895, 0.303813, 0.597717",
                        "0.0489562, 0.0661309, 0.0994513, 0.168394, 0.304303, 0.597718",
                        "0.0882164, 0.113118, 0.157997, 0.240235, 0.352119, 0.608086",
                        "0.142353, 0.177405, 0.238086, 0.340075, 0.475011, 0.699312",
                        "0.235477, 0.284951, 0.370758, 0.507422, 0.67374, 0.944697");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("gisel_energy_6x6_2_160") {
                    index_1 ("0.05, 0.1, 0.2, 0.5, 1, 2");
                    index_2 ("0.002, 0.006, 0.016, 0.04, 0.08, 0.16");
                    values ("0.0732581, 0.0747976, 0.0775542, 0.0805052, 0.0821438, 0.0830096",
                        "0.0777749, 0.0771627, 0.077761, 0.0795949, 0.081307, 0.0826298",
                        "0.0893032, 0.0869353, 0.0840146, 0.0823676, 0.082377, 0.0829475",
                        "0.129247, 0.123646, 0.115036, 0.104682, 0.0972024, 0.0916707",
                        "0.199762, 0.191622, 0.177235, 0.157194, 0.139192, 0.121574",
                        "0.34377, 0.333167, 0.312709, 0.279775, 0.246429, 0.208271");
                }
                fall_power ("gisel_energy_6x6_2_160") {
                    index_1 ("0.05, 0.1, 0.2, 0.5, 1, 2");
                    index_2 ("0.002, 0.006, 0.016, 0.04, 0.08, 0.16");
                    values ("-0.0316317, -0.029485, -0.0264006, -0.023771, -0.0224922, -0.0217502",
                        "-0.0289484, -0.0286008, -0.0270244, -0.0247267, -0.0232274, -0.0222383",
                        "-0.0187036, -0.0208759, -0.0226977, -0.0230252, -0.0225588, -0.0219964",
                        "0.0201719, 0.0140144, 0.00481149, -0.0046833, -0.0105971, -0.0148066",
                        "0.0901242, 0.0809953, 0.0648767, 0.0431253, 0.0257977, 0.0104415",
                        "0.233732, 0.221714, 0.198642, 0.161411, 0.124807, 0.0869523");
                }
            }
        }
    }
    cell ("gisel_inv_4") {
        area : 15.6288;
        cell_leakage_power : 0.0155661;
        leakage_power () {
            when : "!A";
            value : 0.0310611;
        }
        leakage_power () {
            when : "A";
            value : 7.10422e-05;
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
            capacitance : 0.017974;
            rise_capacitance : 0.0179238;
            fall_capacitance : 0.0180243;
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
                    values ("0.0422684, 0.0559599, 0.0900437, 0.170031, 0.301582, 0.563449",
                        "0.0532981, 0.0721434, 0.106702, 0.185999, 0.317545, 0.579553",
                        "0.0711796, 0.0946313, 0.139862, 0.220419, 0.350914, 0.612461",
                        "0.114085, 0.147323, 0.208727, 0.319168, 0.45775, 0.715714",
                        "0.171835, 0.2165, 0.297877, 0.437586, 0.618019, 0.896484",
                        "0.271121, 0.331023, 0.440568, 0.625426, 0.853706, 1.21574");
                }
                cell_fall ("gisel_delay_6x6_4_320") {
                    index_1 ("0.05, 0.1, 0.2, 0.5, 1, 2");
                    index_2 ("0.004, 0.012, 0.032, 0.08, 0.16, 0.32");
                    values ("0.0357182, 0.0491085, 0.0788773, 0.148043, 0.2618, 0.48842",
                        "0.0392939, 0.0577408, 0.0913451, 0.160251, 0.274083, 0.500812",
                        "0.0415264, 0.0651988, 0.109866, 0.186451, 0.299634, 0.526075",
                        "0.0361929, 0.0700386, 0.132759, 0.242436, 0.37989, 0.605258",
                        "0.014596, 0.0593006, 0.141947, 0.284332, 0.463344, 0.740023",
                        "-0.0433572, 0.0156374, 0.125027, 0.312861, 0.545565, 0.905161");
                }
                rise_transition ("gisel_delay_6x6_4_320") {
                    index_1 ("0.05, 0.1, 0.2, 0.5, 1, 2");
                    index_2 ("0.004, 0.012, 0.032, 0.08, 0.16, 0.32");
                    values ("0.0270697, 0.0423788, 0.0881749, 0.200357, 0.387376, 0.761443",
                        "0.039181, 0.0533103, 0.0913954, 0.200353, 0.387369, 0.76144",
                        "0.0516905, 0.0725704, 0.111128, 0.205881, 0.387376, 0.761442",
                        "0.0871383, 0.113214, 0.165201, 0.262631, 0.415564, 0.762915",
                        "0.13706, 0.172428, 0.235921, 0.354639, 0.514459, 0.820524",
                        "0.223312, 0.271823, 0.358352, 0.502561, 0.696809, 1.01784");
                }
                fall_transition ("gisel_delay_6x6_4_320") {
                    index_1 ("0.05, 0.1, 0.2, 0.5, 1, 2");
                    index_2 ("0.004, 0.012, 0.032, 0.08, 0.16, 0.32");
                    values ("0.0227708, 0.0342787, 0.0688542, 0.156929, 0.303834, 0.597749",
                        "0.0333411, 0.0469002, 0.0747606, 0.156926, 0.30384, 0.597747",
                        "0.0490036, 0.0661663, 0.0994759, 0.168433, 0.30434, 0.597746",
                        "0.0882902, 0.113174, 0.158036, 0.240259, 0.352154, 0.608122",
                        "0.142454, 0.177482, 0.238142, 0.340116, 0.475037, 0.699345",
                        "0.235609, 0.285054, 0.370834, 0.507476, 0.673781, 0.94472");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("gisel_energy_6x6_4_320") {
                    index_1 ("0.05, 0.1, 0.2, 0.5, 1, 2");
                    index_2 ("0.004, 0.012, 0.032, 0.08, 0.16, 0.32");
                    values ("0.144539, 0.14748, 0.152854, 0.158625, 0.161832, 0.163531",
                        "0.15353, 0.152272, 0.153377, 0.156845, 0.160186, 0.162786",
                        "0.176584, 0.171829, 0.165948, 0.162555, 0.162468, 0.163531",
                        "0.256465, 0.24526, 0.228024, 0.207278, 0.192249, 0.18109",
                        "0.397489, 0.38121, 0.35243, 0.312328, 0.276292, 0.240996",
                        "0.685493, 0.664294, 0.623385, 0.557504, 0.490803, 0.41445");
                }
                fall_power ("gisel_energy_6x6_4_320") {
                    index_1 ("0.05, 0.1, 0.2, 0.5, 1, 2");
                    index_2 ("0.004, 0.012, 0.032, 0.08, 0.16, 0.32");
                    values ("-0.0611448, -0.0569496, -0.0508997, -0.0457448, -0.0432344, -0.0417766",
                        "-0.0557672, -0.05513, -0.0520655, -0.0475891, -0.044658, -0.042723",
                        "-0.0352745, -0.0396457, -0.043343, -0.044101, -0.0432523, -0.0421957",
                        "0.0424721, 0.0301524, 0.0117255, -0.00731822, -0.0192199, -0.0277247",
                        "0.182369, 0.164113, 0.131871, 0.0883437, 0.0536429, 0.022856",
                        "0.469574, 0.445545, 0.399402, 0.324937, 0.251708, 0.175951");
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
