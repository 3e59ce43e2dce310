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
        /* from python -m quorumcells.char.characterise c2_vanberkel_1 --corner tt_025C_0v50; commit 7c4cac04fd9a+uncommitted changes */
        area : 18.768;
        cell_leakage_power : 5.709264;
        leakage_power () {
            when : "!A&!B&!Q";
            value : 4.204408;
        }
        leakage_power () {
            when : "!A&B&!Q";
            value : 4.435703;
        }
        leakage_power () {
            when : "!A&B&Q";
            value : 9.649659;
        }
        leakage_power () {
            when : "A&!B&!Q";
            value : 4.435706;
        }
        leakage_power () {
            when : "A&!B&Q";
            value : 9.649663;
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
            capacitance : 0.003169147;
            rise_capacitance : 0.003183344;
            fall_capacitance : 0.003154949;
            rise_capacitance_range (0.003010261, 0.003451828);
            fall_capacitance_range (0.003043022, 0.003370522);
            max_transition : 1200;
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.0003265");
                }
                fall_power ("scalar") {
                    values ("0.0004410947");
                }
            }
        }
        pin ("B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.003217602;
            rise_capacitance : 0.003211016;
            fall_capacitance : 0.003224187;
            rise_capacitance_range (0.003068439, 0.003407605);
            fall_capacitance_range (0.003129636, 0.003410263);
            max_transition : 1200;
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.0002868269");
                }
                fall_power ("scalar") {
                    values ("0.0005062168");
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
                    values ("98.38483, 105.884, 120.691, 149.9468, 208.0517, 324.0037, 555.5107", \
                            "101.3696, 108.8709, 123.6856, 152.9673, 211.0774, 326.923, 558.954", \
                            "109.9898, 117.4954, 132.3162, 161.5902, 219.7656, 335.5048, 567.4168", \
                            "134.2368, 141.7273, 156.5068, 185.7602, 244.0193, 359.9617, 591.9918", \
                            "192.3025, 199.7631, 214.5223, 243.801, 301.9302, 418.086, 649.8408", \
                            "334.3854, 341.8145, 356.516, 385.7694, 443.8669, 560.0252, 792.2133", \
                            "620.7331, 628.9021, 644.14, 673.4031, 731.4336, 847.0518, 1078.93");
                }
                cell_fall ("qc12t_del_7x7") {
                    index_1 ("5, 12, 30, 80, 200, 500, 1200");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("108.5333, 115.1437, 127.9515, 152.9447, 202.3395, 300.3333, 496.8539", \
                            "111.2283, 117.8464, 130.6643, 155.6577, 205.0596, 303.4589, 499.7959", \
                            "118.4647, 125.0853, 137.9171, 162.9696, 212.3822, 310.5425, 506.5593", \
                            "138.5769, 145.1749, 157.9802, 183.0677, 232.42, 330.8362, 527.0932", \
                            "186.4451, 193.0293, 205.8315, 230.8844, 280.3114, 378.8407, 575.2229", \
                            "297.4913, 304.2996, 317.3381, 342.3955, 391.8568, 490.432, 687.055", \
                            "464.78, 473.4198, 488.6121, 515.59, 566.0724, 665.0676, 861.1397");
                }
                rise_transition ("qc12t_del_7x7") {
                    index_1 ("5, 12, 30, 80, 200, 500, 1200");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("62.67788, 76.97952, 105.9443, 164.5088, 282.451, 519.1357, 992.5577", \
                            "62.65972, 76.96175, 105.9302, 164.495, 282.5009, 519.0642, 992.9575", \
                            "62.64061, 76.94159, 105.9049, 164.4852, 282.4137, 519.0203, 992.573", \
                            "62.62741, 76.92752, 105.8978, 164.4697, 282.4101, 518.9729, 992.7347", \
                            "62.67402, 76.96474, 105.9012, 164.4233, 282.3891, 518.9168, 992.3597", \
                            "63.83763, 77.83684, 106.3997, 164.5964, 282.4079, 518.9637, 992.5346", \
                            "83.61323, 95.16698, 120.0218, 173.4294, 286.6357, 520.3338, 992.9572");
                }
                fall_transition ("qc12t_del_7x7") {
                    index_1 ("5, 12, 30, 80, 200, 500, 1200");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("55.24285, 66.80519, 90.07838, 137.0276, 231.7281, 421.9516, 802.9913", \
                            "55.23357, 66.79248, 90.06781, 137.0152, 231.6928, 421.9597, 802.793", \
                            "55.22397, 66.7793, 90.03646, 136.9944, 231.68, 421.8658, 802.9028", \
                            "55.22454, 66.78672, 90.05324, 136.9762, 231.6311, 421.9349, 802.8133", \
                            "55.34064, 66.86771, 90.10019, 137.0042, 231.6191, 421.8399, 802.7698", \
                            "59.87042, 70.79272, 93.13846, 138.9898, 232.6328, 422.1024, 802.6105", \
                            "88.93574, 98.16178, 117.3731, 158.406, 246.2577, 429.6337, 806.4811");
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
                    values ("98.96628, 106.4461, 121.1838, 150.2225, 208.0437, 323.4819, 555.3514", \
                            "102.2466, 109.7387, 124.511, 153.6396, 211.4401, 327.0267, 558.7731", \
                            "111.007, 118.5014, 133.2929, 162.4803, 220.4864, 336.0508, 567.3732", \
                            "135.3001, 142.7793, 157.5418, 186.7828, 244.7955, 360.6689, 592.33", \
                            "193.4586, 200.9033, 215.6485, 244.8574, 303.0038, 419.0431, 650.8464", \
                            "335.9774, 343.3957, 358.108, 387.3089, 445.474, 561.456, 793.4118", \
                            "624.5596, 632.7021, 647.9046, 677.1262, 735.0841, 850.7254, 1082.163");
                }
                cell_fall ("qc12t_del_7x7") {
                    index_1 ("5, 12, 30, 80, 200, 500, 1200");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("109.9833, 116.57, 129.2871, 154.0934, 203.2158, 301.2591, 497.3939", \
                            "112.7327, 119.3301, 132.0868, 156.952, 206.1146, 304.1772, 499.7504", \
                            "120.0045, 126.6036, 139.3829, 164.3421, 213.4563, 311.5851, 507.3326", \
                            "140.1305, 146.7183, 159.4942, 184.4774, 233.7462, 331.9468, 528.1629", \
                            "188.2262, 194.7925, 207.5632, 232.5882, 282.0557, 380.4362, 576.7667", \
                            "300.5625, 307.3496, 320.3401, 345.363, 394.8177, 493.1532, 689.7994", \
                            "471.7403, 480.3735, 495.5162, 522.4683, 572.9299, 671.8201, 867.6742");
                }
                rise_transition ("qc12t_del_7x7") {
                    index_1 ("5, 12, 30, 80, 200, 500, 1200");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("62.75205, 77.0621, 106.0519, 164.6378, 282.6391, 519.255, 993.0396", \
                            "62.72149, 77.04145, 106.0217, 164.6075, 282.5842, 519.2516, 993.1786", \
                            "62.69959, 77.01011, 105.9876, 164.5865, 282.5783, 519.1906, 992.3862", \
                            "62.67939, 77.00535, 105.9579, 164.5433, 282.5101, 519.125, 992.8037", \
                            "62.74413, 77.04315, 105.9704, 164.5059, 282.4361, 519.0627, 992.6444", \
                            "63.81886, 77.82659, 106.4421, 164.6344, 282.408, 519.0422, 992.2738", \
                            "83.08049, 94.63481, 119.5331, 172.9683, 286.3212, 520.2405, 992.653");
                }
                fall_transition ("qc12t_del_7x7") {
                    index_1 ("5, 12, 30, 80, 200, 500, 1200");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("55.1936, 66.75862, 90.04932, 136.9978, 231.661, 421.8596, 802.8551", \
                            "55.18154, 66.74871, 90.02441, 136.9814, 231.6666, 421.8885, 802.9869", \
                            "55.1715, 66.73547, 90.01275, 136.9443, 231.6267, 421.8431, 802.8078", \
                            "55.20313, 66.75794, 90.01234, 136.9511, 231.604, 421.8414, 802.6652", \
                            "55.35935, 66.881, 90.10249, 136.985, 231.6148, 421.8054, 802.584", \
                            "59.678, 70.61657, 92.98222, 138.8518, 232.5244, 422.0407, 802.5719", \
                            "88.88197, 98.04526, 117.179, 158.2509, 246.0718, 429.4735, 806.5675");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("qc12t_pwr_7x7") {
                    index_1 ("5, 12, 30, 80, 200, 500, 1200");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.0006269623, 0.0006309679, 0.0006357832, 0.0006395287, 0.0006428029, 0.0006412787, 0.0006379474", \
                            "0.0006265799, 0.0006291249, 0.0006350889, 0.0006387145, 0.0006402069, 0.0006403847, 0.0006366902", \
                            "0.0006209364, 0.0006247821, 0.0006289868, 0.0006338996, 0.0006358505, 0.0006355808, 0.0006343857", \
                            "0.0006103843, 0.0006136767, 0.0006169959, 0.0006213073, 0.0006250966, 0.0006268169, 0.0006258763", \
                            "0.0005914882, 0.0005937512, 0.0005967386, 0.0006008818, 0.0006052754, 0.0006087169, 0.0006102133", \
                            "0.0005692256, 0.000571479, 0.0005743993, 0.0005783226, 0.0005827594, 0.0005872427, 0.0005904838", \
                            "0.0005577951, 0.0005594909, 0.0005620907, 0.000565227, 0.00056939, 0.0005737863, 0.0005779755");
                }
                fall_power ("qc12t_pwr_7x7") {
                    index_1 ("5, 12, 30, 80, 200, 500, 1200");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.001410117, 0.00141454, 0.001418362, 0.001422694, 0.001421346, 0.001422202, 0.001418522", \
                            "0.001413704, 0.001416423, 0.001421285, 0.001426083, 0.001425882, 0.001425531, 0.001421496", \
                            "0.00141208, 0.001415717, 0.001419868, 0.0014239, 0.001425732, 0.001424622, 0.001422106", \
                            "0.001404836, 0.001407447, 0.001411829, 0.001416479, 0.001419701, 0.001420204, 0.001418418", \
                            "0.001389253, 0.001391964, 0.001395513, 0.001400392, 0.001405192, 0.00140883, 0.001409013", \
                            "0.001370429, 0.001372908, 0.001376815, 0.001381659, 0.001387356, 0.001392585, 0.001396096", \
                            "0.001364121, 0.001366205, 0.001369633, 0.001373906, 0.001379522, 0.001385333, 0.001390494");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("qc12t_pwr_7x7") {
                    index_1 ("5, 12, 30, 80, 200, 500, 1200");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.0006220797, 0.0006298652, 0.0006294061, 0.0006302949, 0.000622667, 0.0006116037, 0.0006077007", \
                            "0.0006203865, 0.0006212123, 0.0006242312, 0.0006268407, 0.0006225336, 0.0006152726, 0.0006066734", \
                            "0.0006134416, 0.0006155373, 0.0006208169, 0.0006224729, 0.0006203053, 0.0006144578, 0.0006057558", \
                            "0.0006008858, 0.0006030149, 0.0006064255, 0.0006098395, 0.0006106358, 0.0006079694, 0.0006011603", \
                            "0.0005775979, 0.000579802, 0.000582762, 0.0005856059, 0.0005885435, 0.0005899369, 0.0005874174", \
                            "0.0005510027, 0.0005526924, 0.0005555235, 0.0005589315, 0.000562856, 0.0005658937, 0.0005669951", \
                            "0.0005348507, 0.0005363378, 0.0005387458, 0.0005417962, 0.0005456902, 0.0005491357, 0.0005520181");
                }
                fall_power ("qc12t_pwr_7x7") {
                    index_1 ("5, 12, 30, 80, 200, 500, 1200");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.001495546, 0.001497987, 0.001500354, 0.001499792, 0.001492425, 0.001484821, 0.001478338", \
                            "0.001496315, 0.001500272, 0.001501578, 0.001501488, 0.001499171, 0.001491834, 0.001483667", \
                            "0.001495059, 0.001498768, 0.001502185, 0.001504882, 0.00150148, 0.001494037, 0.001485674", \
                            "0.001489434, 0.001491706, 0.001495105, 0.00149875, 0.001498765, 0.001493967, 0.001486018", \
                            "0.001472665, 0.001475176, 0.001478175, 0.001481655, 0.001484958, 0.001484756, 0.001480557", \
                            "0.00145196, 0.001454207, 0.001457576, 0.001461654, 0.001466227, 0.001469661, 0.001470165", \
                            "0.001443504, 0.001445659, 0.001448629, 0.001452631, 0.001457165, 0.001461928, 0.001465512");
                }
            }
        }
    }

    cell ("qc12t__inv_1") {
        /* from python -m quorumcells.char.characterise inv_1 --corner tt_025C_0v50; commit 7c4cac04fd9a+uncommitted changes */
        area : 5.6304;
        cell_leakage_power : 2.160781;
        leakage_power () {
            when : "!A&Y";
            value : 0.113904;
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
                    values ("20.94086, 27.78168, 41.36504, 68.52216, 122.8406, 231.2026, 447.9001", \
                            "24.04123, 30.89598, 44.5343, 71.6799, 125.8415, 234.4679, 451.3882", \
                            "32.08503, 38.94267, 52.58107, 79.76471, 134.003, 242.494, 459.1691", \
                            "54.52528, 61.35901, 74.98502, 102.1496, 156.4691, 264.8064, 481.7545", \
                            "101.8213, 113.246, 128.8849, 156.0545, 210.3362, 318.9007, 535.8502", \
                            "174.0976, 202.1071, 240.2225, 287.2604, 345.2071, 453.6881, 670.4919", \
                            "249.1371, 310.661, 397.3959, 505.7713, 631.208, 768.0535, 984.8367");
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
                    values ("32.97881, 47.07616, 75.25552, 131.6233, 244.3508, 469.8277, 921.2982", \
                            "32.98329, 47.07325, 75.25768, 131.6229, 244.3529, 469.9083, 920.9044", \
                            "32.98221, 47.07412, 75.25748, 131.6303, 244.375, 469.8124, 921.3566", \
                            "39.3587, 51.22698, 76.93919, 131.6664, 244.3548, 469.8432, 921.0228", \
                            "76.40458, 82.54692, 100.3468, 145.0575, 247.8365, 469.8779, 921.1416", \
                            "188.9074, 197.0761, 206.083, 227.0216, 301.1367, 491.6208, 922.0113", \
                            "417.8787, 443.5776, 473.035, 500.7018, 528.4604, 648.6825, 1001.971");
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
                    values ("0.0004228456, 0.0004238439, 0.000425157, 0.0004236377, 0.0004239801, 0.0004231901, 0.0004252325", \
                            "0.0004237017, 0.0004237544, 0.0004247268, 0.0004245282, 0.0004260332, 0.0004248137, 0.0004246352", \
                            "0.0004197747, 0.0004214068, 0.0004236089, 0.0004245, 0.0004256973, 0.0004255004, 0.0004263173", \
                            "0.0004156828, 0.0004179317, 0.0004205285, 0.000422607, 0.0004241868, 0.0004252793, 0.0004257759", \
                            "0.0004121994, 0.0004141393, 0.0004164457, 0.0004194023, 0.0004220852, 0.0004238292, 0.0004252619", \
                            "0.0004145079, 0.0004146777, 0.0004155479, 0.0004170626, 0.000419251, 0.0004218181, 0.0004237205", \
                            "0.0004322873, 0.0004295049, 0.000426491, 0.0004237728, 0.00042219, 0.0004220535, 0.0004232454");
                }
                fall_power ("qc12t_pwr_7x7") {
                    index_1 ("5, 12, 30, 80, 200, 500, 1200");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("-1.233148e-05, -1.157928e-05, -1.095903e-05, -1.060786e-05, -1.055818e-05, -1.088278e-05, -1.175709e-05", \
                            "-1.811183e-05, -1.633483e-05, -1.472577e-05, -1.359995e-05, -1.305623e-05, -1.309998e-05, -1.382282e-05", \
                            "-2.556872e-05, -2.251293e-05, -1.93271e-05, -1.677009e-05, -1.520542e-05, -1.46171e-05, -1.500016e-05", \
                            "-3.470723e-05, -3.115404e-05, -2.665196e-05, -2.210918e-05, -1.860199e-05, -1.66161e-05, -1.615461e-05", \
                            "-4.241019e-05, -3.962467e-05, -3.557047e-05, -3.041526e-05, -2.51444e-05, -2.108192e-05, -1.901074e-05", \
                            "-4.590891e-05, -4.464665e-05, -4.24326e-05, -3.891422e-05, -3.41736e-05, -2.89308e-05, -2.479436e-05", \
                            "-3.799964e-05, -3.968734e-05, -4.112312e-05, -4.153545e-05, -4.043253e-05, -3.76933e-05, -3.365122e-05");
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
