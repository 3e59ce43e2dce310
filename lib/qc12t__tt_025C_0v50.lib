/* qc12t__tt_025C_0v50: Liberty of the qc12t library at corner tt_025C_0v50
 * (quorumcells library specification, §4, §6). Written by quorumcells.views
 * from each cell's characterisation at tt_025C_0v50 (ngspice runs of its
 * extracted netlist); the tap cell carries its power pins and area only.
 *
 * Input edges of the tables are shaped as the library's cells make them: the
 * output of the third of three inv_1 in a chain, each loaded by four inv_1
 * inputs, at this corner. A table's index_1 is the edge's 10-90 % time S; an
 * edge from t0 passes level L (the fraction of its swing done) at
 * t0 + S*(tau(L) - tau(0)), linear between the levels:
 * edge_levels: 0 0.01 0.02 0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 0.95 0.98 0.99 1
 * edge_rise_tau: -0.703792 -0.653522 -0.612768 -0.528527 -0.435621 -0.305048 -0.197269 -0.0984818 0 0.104979 0.221535 0.358968 0.564379 0.821945 0.953877 1.02839 1.26326
 * edge_fall_tau: -0.712809 -0.671138 -0.635069 -0.555736 -0.461431 -0.317272 -0.1978 -0.0969153 0 0.101141 0.213985 0.349454 0.538569 0.705358 0.831085 0.899571 1.11201
 * Side inputs of every measured edge are held at their DC levels from the
 * operating point on: each edge starts in its static state (the operating
 * point, with .ic holding the outputs at their levels in that state), so its
 * side inputs have settled without limit before it.
 * Edge shape from: python -m quorumcells.char.edges --corner tt_025C_0v50 (corner tt_025C_0v50, commit 003285b8a3f8+uncommitted changes)
 * qc12t__c2_vanberkel_1 figures from: python -m quorumcells.char.characterise c2_vanberkel_1 --corner tt_025C_0v50 (corner tt_025C_0v50, commit 003285b8a3f8+uncommitted changes)
 * qc12t__inv_1 figures from: python -m quorumcells.char.characterise inv_1 --corner tt_025C_0v50 (corner tt_025C_0v50, commit 003285b8a3f8+uncommitted changes)
 */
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
        /* from python -m quorumcells.char.characterise c2_vanberkel_1 --corner tt_025C_0v50; commit 003285b8a3f8+uncommitted changes */
        area : 18.768;
        cell_leakage_power : 5.709282;
        leakage_power () {
            when : "!A&!B&!Q";
            value : 4.204424;
        }
        leakage_power () {
            when : "!A&B&!Q";
            value : 4.43578;
        }
        leakage_power () {
            when : "!A&B&Q";
            value : 9.649628;
        }
        leakage_power () {
            when : "A&!B&!Q";
            value : 4.435773;
        }
        leakage_power () {
            when : "A&!B&Q";
            value : 9.649642;
        }
        leakage_power () {
            when : "A&B&Q";
            value : 1.880448;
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
            capacitance : 0.003075037;
            rise_capacitance : 0.003069158;
            fall_capacitance : 0.003080915;
            rise_capacitance_range (0.003039012, 0.003098853);
            fall_capacitance_range (0.003011507, 0.003128003);
            max_transition : 1500;
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.0003264256");
                }
                fall_power ("scalar") {
                    values ("0.0004433589");
                }
            }
        }
        pin ("B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.003133713;
            rise_capacitance : 0.003126372;
            fall_capacitance : 0.003141053;
            rise_capacitance_range (0.003090844, 0.003150153);
            fall_capacitance_range (0.003093931, 0.003171207);
            max_transition : 1500;
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.0003564693");
                }
                fall_power ("scalar") {
                    values ("0.0004989786");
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
                    index_1 ("5, 40, 80, 170, 350, 700, 1500");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("99.64193, 107.1445, 121.949, 151.2539, 209.3604, 325.3758, 557.2517", \
                            "122.1752, 129.6673, 144.4679, 173.8018, 232.0293, 348.0338, 579.3655", \
                            "147.8186, 155.3044, 170.0798, 199.3966, 257.5951, 373.617, 605.693", \
                            "202.5026, 209.9825, 224.751, 254.0451, 312.1588, 428.3389, 660.067", \
                            "294.4186, 302.0488, 316.894, 346.1468, 404.2531, 520.3068, 752.4555", \
                            "441.4862, 449.5251, 464.7525, 494.1733, 552.3991, 668.3975, 900.069", \
                            "718.1132, 728.246, 745.7536, 776.5068, 834.9151, 950.6009, 1182.468");
                }
                cell_fall ("qc12t_del_7x7") {
                    index_1 ("5, 40, 80, 170, 350, 700, 1500");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("108.907, 115.5196, 128.3281, 153.3422, 202.6577, 300.8843, 497.3726", \
                            "125.1114, 131.728, 144.557, 169.6245, 219.0086, 317.3116, 513.5814", \
                            "143.4973, 150.1011, 162.9265, 187.9862, 237.4216, 335.6863, 532.1308", \
                            "183.1417, 189.7674, 202.5998, 227.6528, 277.1912, 375.5671, 571.9165", \
                            "249.2452, 256.0824, 269.1537, 294.4365, 344.0182, 442.3764, 639.1081", \
                            "344.776, 352.2087, 365.9623, 391.732, 441.5524, 540.2257, 736.4908", \
                            "483.8568, 493.2308, 509.3942, 537.3736, 588.4359, 687.4415, 883.9331");
                }
                rise_transition ("qc12t_del_7x7") {
                    index_1 ("5, 40, 80, 170, 350, 700, 1500");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("62.66497, 76.97618, 105.9415, 164.5083, 282.4694, 518.9183, 991.5625", \
                            "62.63371, 76.94541, 105.9032, 164.4674, 282.392, 518.8387, 991.591", \
                            "62.66866, 76.96445, 105.8943, 164.4335, 282.352, 518.7903, 991.4851", \
                            "63.52883, 77.64394, 106.3507, 164.6499, 282.4092, 518.7564, 991.4502", \
                            "69.16271, 82.5055, 110.0717, 166.9993, 283.5868, 519.3194, 991.7499", \
                            "77.8543, 90.39287, 116.7198, 171.9521, 286.6237, 520.9449, 993.3169", \
                            "110.1774, 120.158, 142.0781, 190.9494, 298.6018, 526.8074, 995.7166");
                }
                fall_transition ("qc12t_del_7x7") {
                    index_1 ("5, 40, 80, 170, 350, 700, 1500");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("55.22501, 66.79651, 90.07522, 137.0246, 231.7168, 422.0087, 803.1446", \
                            "55.22309, 66.78711, 90.04968, 136.9963, 231.6869, 421.9482, 802.9093", \
                            "55.26519, 66.81932, 90.06953, 136.9963, 231.6802, 421.9664, 802.8691", \
                            "55.78703, 67.25427, 90.4011, 137.2179, 231.742, 421.9857, 802.8918", \
                            "59.79639, 70.95313, 93.55633, 139.5511, 233.1303, 422.7819, 803.2679", \
                            "69.94543, 80.38492, 101.7273, 146.0588, 237.8469, 425.2053, 804.7549", \
                            "97.99199, 107.0074, 125.6923, 165.731, 252.1197, 434.5426, 809.8196");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                /* measured with side inputs A (rise), !A (fall) */
                cell_rise ("qc12t_del_7x7") {
                    index_1 ("5, 40, 80, 170, 350, 700, 1500");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("100.2269, 107.7178, 122.4588, 151.5906, 209.3939, 325.0858, 556.723", \
                            "123.1462, 130.6296, 145.4111, 174.6816, 232.7855, 348.5353, 579.5551", \
                            "148.8923, 156.3624, 171.141, 200.4216, 258.5072, 374.3921, 606.1785", \
                            "203.8596, 211.3213, 226.0694, 255.3538, 313.4417, 429.5086, 661.0535", \
                            "296.593, 304.2039, 319.0106, 348.2205, 406.2746, 522.2179, 754.2764", \
                            "444.6347, 452.6719, 467.8932, 497.2919, 555.4494, 671.3348, 902.9037", \
                            "723.6143, 733.7336, 751.2387, 781.9751, 840.3368, 955.9964, 1187.783");
                }
                cell_fall ("qc12t_del_7x7") {
                    index_1 ("5, 40, 80, 170, 350, 700, 1500");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("110.3591, 116.9461, 129.6687, 154.5278, 203.5786, 301.5575, 497.848", \
                            "126.6784, 133.2745, 146.0646, 171.0464, 220.2145, 318.2765, 514.3149", \
                            "145.171, 151.7613, 164.5471, 189.5682, 238.8188, 336.9151, 533.0691", \
                            "185.1811, 191.7944, 204.6018, 229.6209, 279.0766, 377.2556, 573.4393", \
                            "252.2781, 259.1007, 272.1477, 297.3876, 346.8971, 445.161, 641.7552", \
                            "349.5294, 356.9531, 370.694, 396.433, 446.2219, 544.7947, 740.9798", \
                            "491.8443, 501.2314, 517.411, 545.3873, 596.4592, 695.4801, 891.9428");
                }
                rise_transition ("qc12t_del_7x7") {
                    index_1 ("5, 40, 80, 170, 350, 700, 1500");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("62.72384, 77.05241, 106.0402, 164.6328, 282.626, 519.1276, 991.8566", \
                            "62.69708, 77.00547, 105.9777, 164.5635, 282.5118, 519.0018, 991.8177", \
                            "62.73871, 77.03978, 105.969, 164.5148, 282.4557, 518.9212, 991.6802", \
                            "63.55872, 77.67689, 106.3929, 164.7007, 282.473, 518.8598, 991.6201", \
                            "69.08453, 82.43492, 109.9806, 166.9156, 283.5282, 519.3244, 991.8115", \
                            "77.89056, 90.4359, 116.7516, 171.9425, 286.4923, 520.8087, 993.2237", \
                            "109.8353, 119.9259, 141.8457, 190.7526, 298.411, 526.6169, 995.4897");
                }
                fall_transition ("qc12t_del_7x7") {
                    index_1 ("5, 40, 80, 170, 350, 700, 1500");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("55.18255, 66.74066, 90.01902, 136.9963, 231.6668, 421.9246, 803.0149", \
                            "55.1783, 66.74317, 89.99963, 136.9494, 231.6325, 421.8813, 802.795", \
                            "55.24497, 66.79208, 90.04105, 136.96, 231.6155, 421.8807, 802.7936", \
                            "55.76867, 67.24257, 90.37869, 137.1644, 231.712, 421.9154, 802.7875", \
                            "59.77619, 70.91802, 93.48793, 139.4305, 233.0362, 422.6613, 803.1112", \
                            "69.98897, 80.38288, 101.7168, 146.0099, 237.6885, 425.0754, 804.6545", \
                            "98.19738, 107.1535, 125.876, 165.8665, 252.1343, 434.5159, 809.6873");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("qc12t_pwr_7x7") {
                    index_1 ("5, 40, 80, 170, 350, 700, 1500");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.0005788476, 0.0005657641, 0.0005707694, 0.0005762645, 0.0005810641, 0.0005867335, 0.0005957009", \
                            "0.0005724004, 0.0005604705, 0.0005652806, 0.0005713877, 0.00057786, 0.0005841551, 0.0005920897", \
                            "0.0005488741, 0.0005523293, 0.0005577039, 0.0005640486, 0.0005712494, 0.0005786896, 0.0005871718", \
                            "0.0005383558, 0.0005416626, 0.000546798, 0.0005539897, 0.0005612284, 0.0005694298, 0.0005787446", \
                            "0.0005275695, 0.0005304833, 0.00053505, 0.0005419724, 0.0005517957, 0.0005601774, 0.0005695182", \
                            "0.0005227167, 0.0005247028, 0.0005277315, 0.0005341745, 0.0005425831, 0.0005538075, 0.0005631607", \
                            "0.0005324675, 0.0005339332, 0.0005362603, 0.0005393601, 0.0005432985, 0.0005531184, 0.0005662194");
                }
                fall_power ("qc12t_pwr_7x7") {
                    index_1 ("5, 40, 80, 170, 350, 700, 1500");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.00138963, 0.001389694, 0.001393783, 0.001396972, 0.001398183, 0.001397895, 0.001398277", \
                            "0.001387187, 0.001387842, 0.001392492, 0.001397197, 0.001400015, 0.001400302, 0.001399694", \
                            "0.00137897, 0.00138223, 0.001386856, 0.001392058, 0.001396221, 0.001397968, 0.001397984", \
                            "0.001369471, 0.001372594, 0.001377135, 0.001382757, 0.001388129, 0.001391934, 0.001393586", \
                            "0.00135957, 0.001362428, 0.001366718, 0.001372373, 0.001378771, 0.001384222, 0.001387812", \
                            "0.001353427, 0.001355976, 0.001359796, 0.001365183, 0.001371581, 0.001378392, 0.001383714", \
                            "0.001359078, 0.001361208, 0.001364462, 0.001368812, 0.001374175, 0.001381108, 0.001388346");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("qc12t_pwr_7x7") {
                    index_1 ("5, 40, 80, 170, 350, 700, 1500");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.0005681488, 0.0005495277, 0.000553294, 0.0005553732, 0.0005544834, 0.0005544349, 0.0005589966", \
                            "0.0005593446, 0.0005432246, 0.0005478102, 0.0005531734, 0.00055739, 0.0005590965, 0.0005613944", \
                            "0.0005300687, 0.0005335989, 0.0005390781, 0.000545089, 0.0005511845, 0.0005556828, 0.0005592138", \
                            "0.0005178543, 0.000521205, 0.0005264197, 0.0005336576, 0.0005402753, 0.000546841, 0.0005528081", \
                            "0.0005051816, 0.0005080848, 0.0005126323, 0.0005195937, 0.0005290301, 0.000536966, 0.0005441875", \
                            "0.0004986219, 0.0005004669, 0.0005032783, 0.0005094686, 0.0005181491, 0.0005291163, 0.0005372097", \
                            "0.0005068013, 0.0005081574, 0.0005103263, 0.0005131449, 0.000516609, 0.0005262749, 0.0005389624");
                }
                fall_power ("qc12t_pwr_7x7") {
                    index_1 ("5, 40, 80, 170, 350, 700, 1500");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.001480893, 0.001482161, 0.001484341, 0.001483437, 0.001478553, 0.001471693, 0.001466197", \
                            "0.001478136, 0.001479854, 0.001483543, 0.001485877, 0.001484031, 0.001477835, 0.001470562", \
                            "0.001470359, 0.001473248, 0.001477069, 0.00148062, 0.0014814, 0.001477618, 0.001471016", \
                            "0.001459177, 0.001461951, 0.001465836, 0.001470232, 0.00147342, 0.00147327, 0.001469133", \
                            "0.001447357, 0.001449951, 0.001453681, 0.001458382, 0.001463114, 0.001465906, 0.001465145", \
                            "0.001438973, 0.001441299, 0.001444737, 0.001449382, 0.001454543, 0.001459301, 0.001461624", \
                            "0.001441168, 0.001443131, 0.00144611, 0.00145005, 0.001454732, 0.001460251, 0.001465163");
                }
            }
        }
    }

    cell ("qc12t__inv_1") {
        /* from python -m quorumcells.char.characterise inv_1 --corner tt_025C_0v50; commit 003285b8a3f8+uncommitted changes */
        area : 5.6304;
        cell_leakage_power : 2.160782;
        leakage_power () {
            when : "!A&Y";
            value : 0.1139054;
        }
        leakage_power () {
            when : "A&!Y";
            value : 4.207658;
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
            capacitance : 0.001548576;
            rise_capacitance : 0.001544123;
            fall_capacitance : 0.001553029;
            rise_capacitance_range (0.001544123, 0.001544123);
            fall_capacitance_range (0.001553029, 0.001553029);
            max_transition : 1500;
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
                    index_1 ("5, 40, 80, 170, 350, 700, 1500");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("21.39709, 28.25034, 41.83907, 69.02633, 123.312, 231.75, 448.7309", \
                            "40.16766, 47.12208, 60.79787, 87.93264, 142.2178, 250.5244, 467.2549", \
                            "59.07244, 67.64423, 82.25091, 109.5891, 163.9141, 272.3091, 489.1433", \
                            "91.182, 104.1836, 125.1666, 157.1968, 212.5322, 321.2205, 537.6155", \
                            "136.0079, 157.8, 190.2905, 237.5815, 306.5551, 418.4512, 635.7972", \
                            "191.7519, 228.0832, 281.2571, 356.1937, 457.1538, 599.8025, 824.925", \
                            "253.6596, 318.645, 413.9382, 543.1159, 713.3646, 932.4447, 1234.135");
                }
                cell_fall ("qc12t_del_7x7") {
                    index_1 ("5, 40, 80, 170, 350, 700, 1500");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("21.03055, 27.23858, 39.56424, 64.12003, 113.1388, 211.3168, 407.5554", \
                            "46.0981, 52.49246, 64.91699, 89.5815, 138.6744, 236.9635, 433.3192", \
                            "72.18667, 80.25863, 93.84298, 118.765, 167.9805, 265.956, 462.5509", \
                            "118.2723, 131.8859, 153.0513, 182.9876, 233.6569, 331.8632, 528.1454", \
                            "195.3679, 214.4153, 246.4651, 295.3906, 360.803, 463.4793, 659.7131", \
                            "320.2242, 352.4812, 398.7269, 468.2012, 572.4593, 709.2397, 915.8064", \
                            "549.4688, 604.9012, 689.3649, 803.7452, 954.5058, 1178.041, 1472.244");
                }
                rise_transition ("qc12t_del_7x7") {
                    index_1 ("5, 40, 80, 170, 350, 700, 1500");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("32.9816, 47.07557, 75.24483, 131.6124, 244.3064, 469.6974, 920.3894", \
                            "37.06087, 50.10452, 76.91613, 132.0938, 244.3616, 469.7387, 920.4299", \
                            "48.36479, 59.98701, 84.715, 137.0588, 245.9924, 469.8805, 920.6367", \
                            "77.82819, 89.86608, 112.0576, 158.3286, 260.0906, 475.1865, 921.1109", \
                            "133.3605, 148.5596, 174.8954, 218.3845, 307.6212, 506.9018, 933.9744", \
                            "232.7804, 254.9843, 288.3626, 342.2148, 429.4078, 604.2187, 998.7289", \
                            "431.7768, 470.0308, 523.6478, 600.8725, 711.4317, 890.2072, 1230.933");
                }
                fall_transition ("qc12t_del_7x7") {
                    index_1 ("5, 40, 80, 170, 350, 700, 1500");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("27.96883, 39.87423, 63.69516, 111.3365, 206.6119, 397.1964, 778.2095", \
                            "32.25317, 42.92536, 65.23682, 111.7957, 206.6094, 397.1564, 778.0974", \
                            "43.82897, 53.67582, 73.87107, 116.816, 208.1703, 397.2365, 778.111", \
                            "70.08839, 81.38809, 100.9886, 140.1237, 223.3124, 402.2836, 778.6289", \
                            "112.1625, 129.8564, 157.6297, 197.06, 273.7527, 437.2747, 791.2643", \
                            "188.8711, 208.1914, 245.4435, 306.5069, 387.8744, 538.5918, 863.3261", \
                            "349.7928, 382.7171, 427.2376, 500.599, 631.036, 805.0948, 1100.688");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("qc12t_pwr_7x7") {
                    index_1 ("5, 40, 80, 170, 350, 700, 1500");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.0004251096, 0.0004257149, 0.0004261362, 0.0004263769, 0.0004265673, 0.000426637, 0.0004266382", \
                            "0.0004190332, 0.0004207986, 0.0004226306, 0.0004242245, 0.0004253326, 0.0004259851, 0.0004263358", \
                            "0.0004159296, 0.0004178498, 0.0004201756, 0.0004223945, 0.0004241482, 0.0004253401, 0.0004260055", \
                            "0.000413193, 0.0004148936, 0.0004171658, 0.0004197637, 0.0004222179, 0.0004240695, 0.000425301", \
                            "0.000412781, 0.0004138304, 0.00041544, 0.0004175756, 0.0004200708, 0.0004224439, 0.0004242547", \
                            "0.0004176615, 0.0004174298, 0.0004174859, 0.0004180844, 0.0004193852, 0.0004212846, 0.000423247", \
                            "0.0004374847, 0.0004346457, 0.0004311739, 0.0004278088, 0.0004253205, 0.0004241475, 0.0004242906");
                }
                fall_power ("qc12t_pwr_7x7") {
                    index_1 ("5, 40, 80, 170, 350, 700, 1500");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("-1.562986e-05, -1.479491e-05, -1.404519e-05, -1.355774e-05, -1.343016e-05, -1.369937e-05, -1.455025e-05", \
                            "-2.776432e-05, -2.471337e-05, -2.132455e-05, -1.83399e-05, -1.630781e-05, -1.537993e-05, -1.554272e-05", \
                            "-3.383777e-05, -3.057221e-05, -2.647032e-05, -2.234953e-05, -1.905855e-05, -1.708868e-05, -1.66033e-05", \
                            "-4.001856e-05, -3.706993e-05, -3.304595e-05, -2.832181e-05, -2.380401e-05, -2.042741e-05, -1.879409e-05", \
                            "-4.411121e-05, -4.203863e-05, -3.886773e-05, -3.467895e-05, -2.991985e-05, -2.549155e-05, -2.253518e-05", \
                            "-4.374637e-05, -4.321886e-05, -4.195118e-05, -3.950745e-05, -3.598079e-05, -3.180949e-05, -2.809519e-05", \
                            "-3.134432e-05, -3.408123e-05, -3.687828e-05, -3.878456e-05, -3.929378e-05, -3.814262e-05, -3.585792e-05");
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
