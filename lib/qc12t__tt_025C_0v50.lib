/* qc12t__tt_025C_0v50: Liberty of the qc12t library at corner tt_025C_0v50
 * (quorumcells library specification, §4, §6). Written by quorumcells.views
 * from build/cells/<cell>/char/tt_025C_0v50.json (ngspice runs of each cell's
 * extracted netlist); the tap cell carries its power pins and area only. */
library ("qc12t__tt_025C_0v50") {
    technology (cmos);
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1uA";
    leakage_power_unit : "1pW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 0.5;
    operating_conditions ("tt_025C_0v50") {
        process : 1;
        temperature : 25;
        voltage : 0.5;
    }
    default_operating_conditions : "tt_025C_0v50";
    voltage_map ("VPWR", 0.5);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 0.5);
    voltage_map ("VNB", 0);
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 10;
    slew_lower_threshold_pct_fall : 10;
    slew_upper_threshold_pct_rise : 90;
    slew_upper_threshold_pct_fall : 90;
    slew_derate_from_library : 1;
    default_cell_leakage_power : 0;
    default_fanout_load : 1;
    default_inout_pin_cap : 0;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    lu_table_template ("qc12t_del_7x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("qc12t_pwr_7x7") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }

    cell ("qc12t__c2_vanberkel_1") {
        /* from python -m quorumcells.char.characterise c2_vanberkel_1 --corner tt_025C_0v50; commit 0637aee7e62e */
        area : 18.768;
        cell_leakage_power : 5.709268;
        leakage_power () {
            when : "!A&!B&!Q";
            value : 4.204413;
        }
        leakage_power () {
            when : "!A&B&!Q";
            value : 4.43571;
        }
        leakage_power () {
            when : "!A&B&Q";
            value : 9.649661;
        }
        leakage_power () {
            when : "A&!B&!Q";
            value : 4.435707;
        }
        leakage_power () {
            when : "A&!B&Q";
            value : 9.649669;
        }
        leakage_power () {
            when : "A&B&Q";
            value : 1.880449;
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pin ("A") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.003168485;
            rise_capacitance : 0.003182351;
            fall_capacitance : 0.003154619;
            rise_capacitance_range (0.003010243, 0.003448692);
            fall_capacitance_range (0.003043023, 0.00336825);
            max_transition : 1200;
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.0003265073");
                }
                fall_power ("scalar") {
                    values ("0.0004411916");
                }
            }
        }
        pin ("B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.003217807;
            rise_capacitance : 0.003211308;
            fall_capacitance : 0.003224306;
            rise_capacitance_range (0.003068279, 0.003408963);
            fall_capacitance_range (0.00312717, 0.003410255);
            max_transition : 1200;
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.0002868024");
                }
                fall_power ("scalar") {
                    values ("0.0005063495");
                }
            }
        }
        pin ("IQ") {
            direction : "internal";
            internal_node : "IQ";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        statetable ("A B", "IQ") {
            table : "L L : - : L, H H : - : H, L H : - : N, H L : - : N";
        }
        pin ("Q") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            state_function : "IQ";
            max_capacitance : 0.064;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                /* measured with side inputs B (rise), !B (fall) */
                cell_rise ("qc12t_del_7x7") {
                    index_1 ("5, 12, 30, 80, 200, 500, 1200");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("98.3838, 105.8823, 120.6665, 149.9464, 207.9974, 324.0143, 555.3157", \
                            "101.3684, 108.8736, 123.6872, 152.9679, 211.0576, 327.0272, 558.8784", \
                            "109.9911, 117.4948, 132.3154, 161.5993, 219.7762, 335.501, 567.2954", \
                            "134.239, 141.7264, 156.502, 185.7544, 244.0103, 359.9025, 591.3609", \
                            "192.3041, 199.7659, 214.5127, 243.7951, 301.9036, 417.9323, 649.9963", \
                            "334.3872, 341.8157, 356.5171, 385.7732, 443.9088, 560.0194, 791.9741", \
                            "620.7364, 628.9102, 644.1385, 673.4027, 731.4408, 847.0516, 1078.7");
                }
                cell_fall ("qc12t_del_7x7") {
                    index_1 ("5, 12, 30, 80, 200, 500, 1200");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("108.5346, 115.145, 127.9531, 152.9153, 202.2702, 300.5041, 497.0883", \
                            "111.2295, 117.8468, 130.6644, 155.6981, 205.0911, 303.1819, 499.7959", \
                            "118.4654, 125.0833, 137.9175, 162.9659, 212.3823, 310.5871, 506.4835", \
                            "138.5763, 145.1711, 157.9929, 183.0675, 232.5253, 330.8135, 527.0945", \
                            "186.4428, 193.0255, 205.8315, 230.8744, 280.4029, 378.7278, 575.2142", \
                            "297.4928, 304.2996, 317.3348, 342.3948, 391.8421, 490.4595, 687.0099", \
                            "464.7974, 473.4279, 488.6021, 515.5901, 566.0635, 665.1143, 860.9875");
                }
                rise_transition ("qc12t_del_7x7") {
                    index_1 ("5, 12, 30, 80, 200, 500, 1200");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("62.67839, 76.97963, 105.9651, 164.5007, 282.4802, 519.1496, 992.3961", \
                            "62.66469, 76.95915, 105.9284, 164.4975, 282.4527, 519.117, 992.7246", \
                            "62.64101, 76.94177, 105.9044, 164.4709, 282.4609, 519.0223, 992.5224", \
                            "62.6265, 76.92955, 105.8997, 164.4718, 282.4343, 518.9429, 992.2203", \
                            "62.67346, 76.96286, 105.9025, 164.4319, 282.3928, 518.9117, 992.4263", \
                            "63.8293, 77.82658, 106.3981, 164.5935, 282.4113, 519.0068, 992.3167", \
                            "83.6346, 95.17333, 120.0004, 173.4258, 286.6349, 520.3339, 992.5141");
                }
                fall_transition ("qc12t_del_7x7") {
                    index_1 ("5, 12, 30, 80, 200, 500, 1200");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("55.23882, 66.80435, 90.07087, 137.0279, 231.6976, 422.0026, 802.7869", \
                            "55.22881, 66.79237, 90.06231, 137.0033, 231.7171, 421.8839, 802.7931", \
                            "55.22245, 66.77854, 90.0323, 136.9962, 231.68, 421.9651, 802.9694", \
                            "55.22812, 66.7878, 90.04195, 136.9775, 231.6463, 421.9317, 802.8133", \
                            "55.34078, 66.87362, 90.09994, 137.003, 231.6406, 421.8055, 802.7698", \
                            "59.86678, 70.79268, 93.13501, 138.9952, 232.6144, 422.1225, 802.6804", \
                            "88.9345, 98.15701, 117.3722, 158.4066, 246.2779, 429.6085, 806.6185");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                /* measured with side inputs A (rise), !A (fall) */
                cell_rise ("qc12t_del_7x7") {
                    index_1 ("5, 12, 30, 80, 200, 500, 1200");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("98.96355, 106.4501, 121.1671, 150.2425, 208.0731, 323.534, 555.3463", \
                            "102.2439, 109.7388, 124.511, 153.5995, 211.5246, 327.1375, 558.7731", \
                            "111.0086, 118.5016, 133.2916, 162.4833, 220.4873, 335.9272, 567.4224", \
                            "135.2995, 142.7793, 157.5357, 186.7476, 244.8198, 360.6469, 592.3295", \
                            "193.4586, 200.9011, 215.6416, 244.8852, 302.9998, 419.0431, 650.8498", \
                            "335.9779, 343.3957, 358.0953, 387.3151, 445.474, 561.4562, 793.3449", \
                            "624.5596, 632.7021, 647.9066, 677.1262, 735.0794, 850.7493, 1082.162");
                }
                cell_fall ("qc12t_del_7x7") {
                    index_1 ("5, 12, 30, 80, 200, 500, 1200");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("109.978, 116.5671, 129.2948, 154.1358, 203.2233, 301.2355, 497.3929", \
                            "112.7329, 119.3299, 132.0868, 156.9521, 206.1177, 304.0323, 499.7116", \
                            "120.0051, 126.6069, 139.3956, 164.3409, 213.5071, 311.63, 507.3441", \
                            "140.1306, 146.7183, 159.4809, 184.4814, 233.7054, 331.7306, 527.8235", \
                            "188.2276, 194.7902, 207.5545, 232.5929, 281.9438, 380.436, 576.5816", \
                            "300.5655, 307.3467, 320.3387, 345.3627, 394.8279, 493.1021, 689.7998", \
                            "471.7611, 480.3816, 495.5132, 522.4818, 572.9454, 671.75, 867.663");
                }
                rise_transition ("qc12t_del_7x7") {
                    index_1 ("5, 12, 30, 80, 200, 500, 1200");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("62.74729, 77.06601, 106.0478, 164.6609, 282.6459, 519.2555, 993.0132", \
                            "62.72584, 77.03947, 106.0217, 164.6033, 282.6255, 519.3032, 993.1785", \
                            "62.7008, 77.01038, 105.9906, 164.5814, 282.5786, 519.1796, 992.4012", \
                            "62.67965, 77.00535, 105.9609, 164.5234, 282.5137, 519.2295, 992.8019", \
                            "62.74448, 77.03703, 105.9906, 164.4907, 282.4373, 519.0627, 992.6511", \
                            "63.82025, 77.82665, 106.4219, 164.6258, 282.408, 519.0422, 992.17", \
                            "83.08045, 94.636, 119.53, 172.9683, 286.32, 520.1895, 992.6522");
                }
                fall_transition ("qc12t_del_7x7") {
                    index_1 ("5, 12, 30, 80, 200, 500, 1200");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("55.2023, 66.7626, 90.04786, 137.0154, 231.6409, 421.9186, 802.8555", \
                            "55.17832, 66.74866, 90.02452, 136.9815, 231.6624, 421.9025, 802.9482", \
                            "55.17125, 66.73609, 90.00652, 136.954, 231.6166, 421.8504, 802.8118", \
                            "55.2012, 66.75781, 90.02599, 136.9515, 231.6258, 421.8071, 802.7265", \
                            "55.3586, 66.87977, 90.107, 136.9771, 231.5915, 421.8054, 802.7741", \
                            "59.6729, 70.61417, 92.97383, 138.8614, 232.5317, 422.0188, 802.5813", \
                            "88.89493, 98.07872, 117.2164, 158.2378, 246.0592, 429.3983, 806.4453");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("qc12t_pwr_7x7") {
                    index_1 ("5, 12, 30, 80, 200, 500, 1200");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.0006297054, 0.0006363352, 0.000634436, 0.0006394072, 0.0006427831, 0.0006447761, 0.0006423916", \
                            "0.0006256872, 0.0006299331, 0.0006336414, 0.0006375611, 0.0006406506, 0.0006403297, 0.0006391629", \
                            "0.0006218291, 0.0006249873, 0.0006285455, 0.0006326773, 0.0006357727, 0.0006360835, 0.0006350363", \
                            "0.00061041, 0.0006134619, 0.0006169959, 0.0006216938, 0.0006254546, 0.0006267785, 0.0006263216", \
                            "0.000591437, 0.0005938079, 0.0005970389, 0.0006008719, 0.000605114, 0.0006087134, 0.0006102222", \
                            "0.0005692226, 0.0005712134, 0.0005744618, 0.0005784605, 0.0005829192, 0.0005872708, 0.0005904198", \
                            "0.0005579621, 0.0005594486, 0.000561872, 0.000565262, 0.0005694832, 0.0005737834, 0.0005777572");
                }
                fall_power ("qc12t_pwr_7x7") {
                    index_1 ("5, 12, 30, 80, 200, 500, 1200");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.00141285, 0.001417246, 0.001419962, 0.001422673, 0.001422876, 0.001420702, 0.001418312", \
                            "0.001414027, 0.001417668, 0.001422248, 0.001424743, 0.001424333, 0.001422892, 0.001421495", \
                            "0.001412019, 0.001415725, 0.001420287, 0.001423644, 0.001426085, 0.001424287, 0.001421703", \
                            "0.001404398, 0.001407454, 0.001411943, 0.001416213, 0.001419579, 0.001420661, 0.00141812", \
                            "0.001389106, 0.001391954, 0.001395515, 0.001400764, 0.001405502, 0.001408917, 0.00140901", \
                            "0.001370143, 0.001372698, 0.001376511, 0.001381651, 0.001387359, 0.001392433, 0.001395833", \
                            "0.001364072, 0.001366316, 0.001369435, 0.001374028, 0.001379463, 0.001385341, 0.001390468");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("qc12t_pwr_7x7") {
                    index_1 ("5, 12, 30, 80, 200, 500, 1200");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.0006220615, 0.0006300209, 0.0006258829, 0.0006286081, 0.0006224186, 0.0006116093, 0.0006077317", \
                            "0.0006203936, 0.0006211903, 0.0006242319, 0.0006263109, 0.0006222903, 0.0006152543, 0.0006066689", \
                            "0.0006134464, 0.000615538, 0.0006208191, 0.0006225557, 0.0006207303, 0.0006142687, 0.0006057611", \
                            "0.0006008851, 0.0006030149, 0.0006064261, 0.0006096498, 0.0006106465, 0.0006079459, 0.0006011603", \
                            "0.0005775989, 0.0005797598, 0.0005827807, 0.0005855972, 0.0005885426, 0.0005899367, 0.0005873964", \
                            "0.0005510059, 0.0005526922, 0.0005555003, 0.0005589348, 0.0005628551, 0.0005658942, 0.0005669665", \
                            "0.0005348508, 0.0005363391, 0.0005387574, 0.0005417961, 0.0005454841, 0.0005491451, 0.0005520175");
                }
                fall_power ("qc12t_pwr_7x7") {
                    index_1 ("5, 12, 30, 80, 200, 500, 1200");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.001498008, 0.001497695, 0.001500762, 0.001499483, 0.001492401, 0.00148666, 0.001479402", \
                            "0.001497216, 0.001499139, 0.001501578, 0.001503361, 0.001497243, 0.001490738, 0.001483663", \
                            "0.001496682, 0.001498532, 0.001502188, 0.001504882, 0.001501695, 0.001493041, 0.001485671", \
                            "0.001488878, 0.001491705, 0.001495911, 0.001498749, 0.001497963, 0.001494129, 0.001485454", \
                            "0.001472753, 0.00147504, 0.001478351, 0.001481681, 0.001484703, 0.001484756, 0.001480565", \
                            "0.00145224, 0.00145426, 0.001457767, 0.001461808, 0.001466122, 0.001469945, 0.00147062", \
                            "0.001443589, 0.001445472, 0.001448419, 0.001452625, 0.001457285, 0.001461994, 0.001465681");
                }
            }
        }
    }

    cell ("qc12t__inv_1") {
        /* from python -m quorumcells.char.characterise inv_1 --corner tt_025C_0v50; commit 0637aee7e62e */
        area : 5.6304;
        cell_leakage_power : 2.160781;
        leakage_power () {
            when : "!A&Y";
            value : 0.1139049;
        }
        leakage_power () {
            when : "A&!Y";
            value : 4.207657;
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pin ("A") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.001773183;
            rise_capacitance : 0.001772684;
            fall_capacitance : 0.001773682;
            rise_capacitance_range (0.001772684, 0.001772684);
            fall_capacitance_range (0.001773682, 0.001773682);
            max_transition : 1200;
        }
        pin ("Y") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "!A";
            max_capacitance : 0.064;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("qc12t_del_7x7") {
                    index_1 ("5, 12, 30, 80, 200, 500, 1200");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("20.94086, 27.78168, 41.36564, 68.52216, 122.8406, 231.2026, 447.9001", \
                            "24.04123, 30.89598, 44.5343, 71.6799, 125.8415, 234.4679, 451.3882", \
                            "32.08503, 38.94266, 52.58107, 79.76471, 134.003, 242.494, 459.1691", \
                            "54.52527, 61.35915, 74.98502, 102.1496, 156.4691, 264.8064, 481.7545", \
                            "101.8213, 113.246, 128.8849, 156.0545, 210.3362, 318.9007, 535.8502", \
                            "174.0976, 202.1071, 240.2225, 287.2604, 345.2071, 453.6881, 670.4919", \
                            "249.1371, 310.661, 397.3963, 505.7713, 631.208, 768.0535, 984.8367");
                }
                cell_fall ("qc12t_del_7x7") {
                    index_1 ("5, 12, 30, 80, 200, 500, 1200");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("19.96499, 26.15162, 38.49592, 63.01465, 112.171, 210.3861, 406.4805", \
                            "23.44235, 29.68434, 42.01026, 66.66264, 115.8029, 214.0079, 410.1477", \
                            "32.51778, 38.7731, 51.18895, 75.84765, 125.0362, 223.298, 419.0684", \
                            "58.09436, 64.37802, 76.80878, 101.5141, 150.8213, 248.8658, 445.163", \
                            "119.2444, 126.2473, 138.652, 163.4117, 212.5708, 311.027, 506.9682", \
                            "248.9571, 266.2174, 289.5578, 318.4557, 367.6906, 465.99, 662.0544", \
                            "489.9764, 529.9544, 584.3979, 651.6928, 728.0813, 828.043, 1024.082");
                }
                rise_transition ("qc12t_del_7x7") {
                    index_1 ("5, 12, 30, 80, 200, 500, 1200");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("32.97881, 47.07616, 75.25581, 131.6233, 244.3508, 469.8277, 921.2982", \
                            "32.98329, 47.07325, 75.25768, 131.6229, 244.3529, 469.9083, 920.9043", \
                            "32.98221, 47.07411, 75.25748, 131.6303, 244.375, 469.8124, 921.3566", \
                            "39.3587, 51.22703, 76.93919, 131.6664, 244.3548, 469.8432, 921.0228", \
                            "76.40458, 82.54692, 100.3468, 145.0575, 247.8365, 469.8778, 921.1416", \
                            "188.9074, 197.0761, 206.083, 227.0216, 301.1367, 491.6208, 922.0113", \
                            "417.8787, 443.5775, 473.0346, 500.7018, 528.4604, 648.6825, 1001.971");
                }
                fall_transition ("qc12t_del_7x7") {
                    index_1 ("5, 12, 30, 80, 200, 500, 1200");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("27.9606, 39.86993, 63.67729, 111.3097, 206.5741, 397.1034, 778.0156", \
                            "27.96319, 39.87115, 63.68434, 111.3152, 206.5864, 397.114, 778.1523", \
                            "27.96283, 39.87075, 63.68381, 111.3102, 206.5781, 397.1137, 778.1518", \
                            "29.44646, 40.48075, 63.70208, 111.3118, 206.5742, 397.1241, 778.1502", \
                            "46.0296, 53.45743, 71.76238, 114.0339, 206.5663, 397.1194, 778.2709", \
                            "112.5543, 116.0902, 122.5343, 149.3177, 224.0315, 399.7101, 778.0303", \
                            "267.0715, 276.9275, 287.3641, 297.2192, 331.2218, 461.5919, 795.2068");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("qc12t_pwr_7x7") {
                    index_1 ("5, 12, 30, 80, 200, 500, 1200");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.0004228456, 0.0004238439, 0.0004251553, 0.0004236377, 0.0004239801, 0.0004231901, 0.0004252326", \
                            "0.0004237017, 0.0004237545, 0.0004247268, 0.0004245282, 0.0004260332, 0.0004248137, 0.0004246352", \
                            "0.0004197747, 0.0004214067, 0.0004236089, 0.0004244999, 0.0004256973, 0.0004255004, 0.0004263173", \
                            "0.0004156828, 0.0004179317, 0.0004205285, 0.000422607, 0.0004241868, 0.0004252792, 0.0004257759", \
                            "0.0004121994, 0.0004141393, 0.0004164457, 0.0004194023, 0.0004220853, 0.0004238292, 0.0004252619", \
                            "0.0004145079, 0.0004146778, 0.0004155479, 0.0004170626, 0.000419251, 0.0004218182, 0.0004237205", \
                            "0.0004322872, 0.0004295049, 0.000426491, 0.0004237728, 0.00042219, 0.0004220535, 0.0004232454");
                }
                fall_power ("qc12t_pwr_7x7") {
                    index_1 ("5, 12, 30, 80, 200, 500, 1200");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("-1.233147e-05, -1.157928e-05, -1.095904e-05, -1.060786e-05, -1.055819e-05, -1.088273e-05, -1.175711e-05", \
                            "-1.811184e-05, -1.633483e-05, -1.472577e-05, -1.359991e-05, -1.305622e-05, -1.309998e-05, -1.382286e-05", \
                            "-2.55687e-05, -2.251293e-05, -1.932707e-05, -1.677009e-05, -1.520542e-05, -1.461712e-05, -1.500014e-05", \
                            "-3.470721e-05, -3.115401e-05, -2.665196e-05, -2.210921e-05, -1.860201e-05, -1.661607e-05, -1.615463e-05", \
                            "-4.241018e-05, -3.962468e-05, -3.557047e-05, -3.041524e-05, -2.514438e-05, -2.108194e-05, -1.901073e-05", \
                            "-4.590893e-05, -4.464666e-05, -4.243258e-05, -3.891422e-05, -3.417357e-05, -2.893075e-05, -2.479438e-05", \
                            "-3.799963e-05, -3.968737e-05, -4.11231e-05, -4.153542e-05, -4.043257e-05, -3.769335e-05, -3.365121e-05");
                }
            }
        }
    }

    cell ("qc12t__tap_1") {
        area : 1.8768;
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
    }
}
