/* written by gisel characterise (make lib); edit the cell plans and gisel/characterise, not this file */
library ("gisel__ss_085C_2v70") {
    technology ("cmos");
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    nom_process : 1;
    nom_voltage : 2.7;
    nom_temperature : 85;
    operating_conditions ("ss_085C_2v70") {
        process : 1;
        voltage : 2.7;
        temperature : 85;
    }
    default_operating_conditions : "ss_085C_2v70";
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
    voltage_map ("VPB", 2.7);
    voltage_map ("VPWR", 2.7);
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
        cell_leakage_power : 0.0333775;
        leakage_power () {
            when : "!A";
            value : 0.0661736;
        }
        leakage_power () {
            when : "A";
            value : 0.000581339;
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
            capacitance : 0.00464816;
            rise_capacitance : 0.00463919;
            fall_capacitance : 0.00465714;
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
                    values ("0.0712223, 0.0961517, 0.155267, 0.292193, 0.517788, 0.967592",
                        "0.0895886, 0.113532, 0.172351, 0.309861, 0.535982, 0.986162",
                        "0.116563, 0.14912, 0.209123, 0.34628, 0.572755, 1.02337",
                        "0.165923, 0.214819, 0.307548, 0.460652, 0.685921, 1.1363",
                        "0.226641, 0.290064, 0.413401, 0.627699, 0.87992, 1.32796",
                        "0.321557, 0.405725, 0.566873, 0.852876, 1.20658, 1.71845");
                }
                cell_fall ("gisel_delay_6x6_1_80") {
                    index_1 ("0.05, 0.1, 0.2, 0.5, 1, 2");
                    index_2 ("0.001, 0.003, 0.008, 0.02, 0.04, 0.08");
                    values ("0.0640191, 0.0850939, 0.134762, 0.249757, 0.439339, 0.817463",
                        "0.078595, 0.099888, 0.149694, 0.265323, 0.455343, 0.833753",
                        "0.0945605, 0.125496, 0.181553, 0.297211, 0.48761, 0.866369",
                        "0.116207, 0.161971, 0.249518, 0.396045, 0.586615, 0.965253",
                        "0.129716, 0.19053, 0.306853, 0.509654, 0.75188, 1.13298",
                        "0.129256, 0.210986, 0.366237, 0.63643, 0.971281, 1.4631");
                }
                rise_transition ("gisel_delay_6x6_1_80") {
                    index_1 ("0.05, 0.1, 0.2, 0.5, 1, 2");
                    index_2 ("0.001, 0.003, 0.008, 0.02, 0.04, 0.08");
                    values ("0.0491381, 0.0812832, 0.16176, 0.354983, 0.67705, 1.32119",
                        "0.054744, 0.0820824, 0.16174, 0.354984, 0.67705, 1.32119",
                        "0.0812284, 0.102638, 0.167635, 0.35498, 0.677046, 1.32119",
                        "0.123711, 0.162944, 0.234699, 0.382218, 0.678419, 1.32119",
                        "0.178032, 0.227949, 0.326757, 0.492684, 0.740623, 1.32634",
                        "0.270813, 0.334699, 0.459985, 0.688155, 0.963548, 1.45757");
                }
                fall_transition ("gisel_delay_6x6_1_80") {
                    index_1 ("0.05, 0.1, 0.2, 0.5, 1, 2");
                    index_2 ("0.001, 0.003, 0.008, 0.02, 0.04, 0.08");
                    values ("0.0382516, 0.0635392, 0.12699, 0.279489, 0.533698, 1.04214",
                        "0.0459563, 0.0663622, 0.127002, 0.279493, 0.533697, 1.04214",
                        "0.069006, 0.0903571, 0.137696, 0.279489, 0.533693, 1.04214",
                        "0.113026, 0.146398, 0.209074, 0.322233, 0.542595, 1.04214",
                        "0.171392, 0.214932, 0.299209, 0.445126, 0.631397, 1.06511",
                        "0.267853, 0.327758, 0.438535, 0.634108, 0.875766, 1.25025");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("gisel_energy_6x6_1_80") {
                    index_1 ("0.05, 0.1, 0.2, 0.5, 1, 2");
                    index_2 ("0.001, 0.003, 0.008, 0.02, 0.04, 0.08");
                    values ("0.0272617, 0.0281119, 0.0291141, 0.0298292, 0.0301467, 0.0302723",
                        "0.0268631, 0.027439, 0.0284223, 0.0293459, 0.0298583, 0.0301682",
                        "0.0272727, 0.0274275, 0.027933, 0.0288246, 0.0294807, 0.0299412",
                        "0.0301658, 0.029672, 0.0291409, 0.0289807, 0.0292503, 0.0296706",
                        "0.036321, 0.0351927, 0.0335434, 0.0318056, 0.0308349, 0.0303962",
                        "0.0499651, 0.0480183, 0.0448256, 0.0407206, 0.0374044, 0.0345979");
                }
                fall_power ("gisel_energy_6x6_1_80") {
                    index_1 ("0.05, 0.1, 0.2, 0.5, 1, 2");
                    index_2 ("0.001, 0.003, 0.008, 0.02, 0.04, 0.08");
                    values ("-0.00765854, -0.00677622, -0.00579937, -0.00514569, -0.00486939, -0.00471887",
                        "-0.00837519, -0.00762428, -0.00655204, -0.00561969, -0.00516083, -0.00489307",
                        "-0.00838089, -0.00802138, -0.00721025, -0.0061871, -0.00554806, -0.00512601",
                        "-0.00588786, -0.00627529, -0.00653774, -0.00630465, -0.00584204, -0.00537975",
                        "0.00014083, -0.000988807, -0.00254458, -0.00395248, -0.00456436, -0.00476056",
                        "0.0137905, 0.0118069, 0.00850285, 0.00442521, 0.00139742, -0.000985327");
                }
            }
        }
    }
    cell ("gisel_inv_2") {
        area : 9.768;
        cell_leakage_power : 0.0665376;
        leakage_power () {
            when : "!A";
            value : 0.131949;
        }
        leakage_power () {
            when : "A";
            value : 0.00112656;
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
            capacitance : 0.00873922;
            rise_capacitance : 0.00872304;
            fall_capacitance : 0.0087554;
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
                    values ("0.0625244, 0.0876271, 0.146885, 0.283808, 0.50937, 0.959145",
                        "0.0810676, 0.105312, 0.164102, 0.301553, 0.527616, 0.977745",
                        "0.103556, 0.139093, 0.201107, 0.338106, 0.564478, 1.01501",
                        "0.147795, 0.200172, 0.296742, 0.452743, 0.677852, 1.12809",
                        "0.203326, 0.271471, 0.399175, 0.617463, 0.872044, 1.31991",
                        "0.290723, 0.3815, 0.548756, 0.839345, 1.19619, 1.71058");
                }
                cell_fall ("gisel_delay_6x6_2_160") {
                    index_1 ("0.05, 0.1, 0.2, 0.5, 1, 2");
                    index_2 ("0.002, 0.006, 0.016, 0.04, 0.08, 0.16");
                    values ("0.0560439, 0.0773999, 0.127293, 0.242332, 0.431904, 0.810014",
                        "0.0690108, 0.0923872, 0.142282, 0.257937, 0.447935, 0.82632",
                        "0.0817555, 0.115435, 0.174292, 0.2899, 0.480253, 0.858968",
                        "0.0982973, 0.147615, 0.238742, 0.388403, 0.579395, 0.957939",
                        "0.106199, 0.171983, 0.292887, 0.49943, 0.744118, 1.12579",
                        "0.0980961, 0.186521, 0.348145, 0.623133, 0.960921, 1.45528");
                }
                rise_transition ("gisel_delay_6x6_2_160") {
                    index_1 ("0.05, 0.1, 0.2, 0.5, 1, 2");
                    index_2 ("0.002, 0.006, 0.016, 0.04, 0.08, 0.16");
                    values ("0.0393269, 0.0714787, 0.151946, 0.345159, 0.667227, 1.31137",
                        "0.0478173, 0.0735684, 0.151939, 0.345159, 0.667226, 1.31137",
                        "0.0717937, 0.0962435, 0.159174, 0.345162, 0.667227, 1.31137",
                        "0.10934, 0.151728, 0.227254, 0.374112, 0.668936, 1.31137",
                        "0.160286, 0.213449, 0.315908, 0.485826, 0.732602, 1.31693",
                        "0.247265, 0.316416, 0.445956, 0.677957, 0.956202, 1.44959");
                }
                fall_transition ("gisel_delay_6x6_2_160") {
                    index_1 ("0.05, 0.1, 0.2, 0.5, 1, 2");
                    index_2 ("0.002, 0.006, 0.016, 0.04, 0.08, 0.16");
                    values ("0.0304888, 0.0557853, 0.119265, 0.271756, 0.525956, 1.0344",
                        "0.0413649, 0.0601583, 0.119276, 0.271751, 0.525952, 1.0344",
                        "0.0612359, 0.0847661, 0.131597, 0.271743, 0.525958, 1.0344",
                        "0.101552, 0.137347, 0.202716, 0.316525, 0.535592, 1.0344",
                        "0.156173, 0.203186, 0.290431, 0.439132, 0.625819, 1.05818",
                        "0.246465, 0.311829, 0.427152, 0.625789, 0.869635, 1.24473");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("gisel_energy_6x6_2_160") {
                    index_1 ("0.05, 0.1, 0.2, 0.5, 1, 2");
                    index_2 ("0.002, 0.006, 0.016, 0.04, 0.08, 0.16");
                    values ("0.0474353, 0.0492809, 0.0513886, 0.0528217, 0.0534363, 0.0536767",
                        "0.0470055, 0.048137, 0.0500973, 0.0519181, 0.0529031, 0.0534935",
                        "0.0482094, 0.0483937, 0.0492806, 0.0509683, 0.0522126, 0.0530803",
                        "0.0544849, 0.0532721, 0.0519909, 0.0514846, 0.0519035, 0.0526391",
                        "0.0672736, 0.0646798, 0.0610601, 0.0573343, 0.0552348, 0.0542147",
                        "0.0951195, 0.0908076, 0.0839659, 0.075401, 0.0685657, 0.0627799");
                }
                fall_power ("gisel_energy_6x6_2_160") {
                    index_1 ("0.05, 0.1, 0.2, 0.5, 1, 2");
                    index_2 ("0.002, 0.006, 0.016, 0.04, 0.08, 0.16");
                    values ("-0.0191038, -0.017073, -0.014933, -0.0135842, -0.0130372, -0.0127447",
                        "-0.0202113, -0.0186398, -0.0163869, -0.0144948, -0.0135903, -0.0130717",
                        "-0.0197928, -0.0191571, -0.0175831, -0.0155626, -0.0143178, -0.0135074",
                        "-0.014128, -0.0151592, -0.0159291, -0.015625, -0.014793, -0.0139413",
                        "-0.00148591, -0.00411293, -0.00760527, -0.0107057, -0.0120892, -0.0126034",
                        "0.0264041, 0.0220228, 0.0149179, 0.00633971, 4.63227e-05, -0.00490066");
                }
            }
        }
    }
    cell ("gisel_inv_4") {
        area : 15.6288;
        cell_leakage_power : 0.133075;
        leakage_power () {
            when : "!A";
            value : 0.263897;
        }
        leakage_power () {
            when : "A";
            value : 0.00225331;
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
            capacitance : 0.0170655;
            rise_capacitance : 0.0170347;
            fall_capacitance : 0.0170962;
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
                    values ("0.0623103, 0.0873571, 0.146534, 0.283409, 0.508948, 0.958712",
                        "0.0808141, 0.105069, 0.163793, 0.301182, 0.527211, 0.977321",
                        "0.103339, 0.138838, 0.200836, 0.337775, 0.564102, 1.0146",
                        "0.147656, 0.19998, 0.296497, 0.452466, 0.677532, 1.12772",
                        "0.203244, 0.271338, 0.398979, 0.61721, 0.871763, 1.31959",
                        "0.290704, 0.381423, 0.548618, 0.83914, 1.19594, 1.7103");
                }
                cell_fall ("gisel_delay_6x6_4_320") {
                    index_1 ("0.05, 0.1, 0.2, 0.5, 1, 2");
                    index_2 ("0.004, 0.012, 0.032, 0.08, 0.16, 0.32");
                    values ("0.0558238, 0.0771314, 0.126968, 0.241973, 0.431532, 0.809635",
                        "0.0687696, 0.0921416, 0.141985, 0.257596, 0.447574, 0.825947",
                        "0.081561, 0.115194, 0.174025, 0.289585, 0.479909, 0.858606",
                        "0.0981676, 0.14744, 0.23851, 0.388123, 0.579088, 0.957601",
                        "0.10612, 0.171858, 0.292706, 0.499188, 0.743837, 1.12548",
                        "0.0980769, 0.186447, 0.348015, 0.622942, 0.96068, 1.455");
                }
                rise_transition ("gisel_delay_6x6_4_320") {
                    index_1 ("0.05, 0.1, 0.2, 0.5, 1, 2");
                    index_2 ("0.004, 0.012, 0.032, 0.08, 0.16, 0.32");
                    values ("0.039376, 0.0715412, 0.152009, 0.345215, 0.667287, 1.31143",
                        "0.0479666, 0.0737087, 0.152004, 0.34522, 0.667288, 1.31143",
                        "0.0718248, 0.0963471, 0.159298, 0.345224, 0.667289, 1.31143",
                        "0.109415, 0.151782, 0.227289, 0.374214, 0.66902, 1.31143",
                        "0.160413, 0.213535, 0.315959, 0.485878, 0.732701, 1.31702",
                        "0.247438, 0.316548, 0.446041, 0.678002, 0.95624, 1.44969");
                }
                fall_transition ("gisel_delay_6x6_4_320") {
                    index_1 ("0.05, 0.1, 0.2, 0.5, 1, 2");
                    index_2 ("0.004, 0.012, 0.032, 0.08, 0.16, 0.32");
                    values ("0.0304923, 0.0558449, 0.119319, 0.271805, 0.526004, 1.03445",
                        "0.0414678, 0.0602667, 0.119324, 0.271798, 0.526004, 1.03445",
                        "0.0613039, 0.0848344, 0.131688, 0.271798, 0.526009, 1.03445",
                        "0.101642, 0.137415, 0.202778, 0.316619, 0.53567, 1.03445",
                        "0.156304, 0.203288, 0.290501, 0.439195, 0.625908, 1.05826",
                        "0.246643, 0.311967, 0.427253, 0.62586, 0.869699, 1.24482");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("gisel_energy_6x6_4_320") {
                    index_1 ("0.05, 0.1, 0.2, 0.5, 1, 2");
                    index_2 ("0.004, 0.012, 0.032, 0.08, 0.16, 0.32");
                    values ("0.0934846, 0.0970806, 0.101192, 0.103995, 0.105205, 0.105675",
                        "0.0926361, 0.0948449, 0.0986736, 0.102231, 0.104154, 0.105316",
                        "0.0950475, 0.095388, 0.0971033, 0.10039, 0.102814, 0.104507",
                        "0.107602, 0.105165, 0.102576, 0.101507, 0.102277, 0.103687",
                        "0.133178, 0.127986, 0.120733, 0.11325, 0.109008, 0.1069",
                        "0.188867, 0.180243, 0.166555, 0.14941, 0.135716, 0.124096");
                }
                fall_power ("gisel_energy_6x6_4_320") {
                    index_1 ("0.05, 0.1, 0.2, 0.5, 1, 2");
                    index_2 ("0.004, 0.012, 0.032, 0.08, 0.16, 0.32");
                    values ("-0.0368238, -0.032835, -0.0286422, -0.0259958, -0.02492, -0.0243448",
                        "-0.0390063, -0.0359213, -0.0314971, -0.0277845, -0.0260069, -0.024987",
                        "-0.0381581, -0.0369156, -0.033835, -0.0298742, -0.0274309, -0.0258401",
                        "-0.0268172, -0.0288925, -0.0304669, -0.0299215, -0.0283181, -0.026666",
                        "-0.00153329, -0.00679152, -0.0137924, -0.0200316, -0.0228513, -0.0239403",
                        "0.0542437, 0.0454819, 0.0312668, 0.0140916, 0.00147204, -0.00847524");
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
