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
        /* from python -m quorumcells.char.characterise c2_vanberkel_1 --corner tt_025C_0v50; commit dac923bd879028a88d5b7c6aded8079ced969c86 */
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
            capacitance : 0.003031954;
            rise_capacitance : 0.003046218;
            fall_capacitance : 0.00301769;
            rise_capacitance_range (0.002883702, 0.003292586);
            fall_capacitance_range (0.002895265, 0.003216354);
            max_transition : 1200;
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.0003124496");
                }
                fall_power ("scalar") {
                    values ("0.0004223471");
                }
            }
        }
        pin ("B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.003086754;
            rise_capacitance : 0.003089799;
            fall_capacitance : 0.003083708;
            rise_capacitance_range (0.002974181, 0.003246908);
            fall_capacitance_range (0.00297577, 0.003244581);
            max_transition : 1200;
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.0002766225");
                }
                fall_power ("scalar") {
                    values ("0.0004860222");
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
                    values ("98.43754, 105.8278, 120.6189, 149.8937, 208.5895, 324.4832, 558.2165", \
                            "101.2107, 108.6379, 123.4287, 152.9589, 210.4534, 327.552, 555.8008", \
                            "109.7674, 117.2037, 131.9767, 161.4095, 220.0514, 337.7685, 569.4569", \
                            "133.7019, 141.141, 155.9525, 185.4412, 243.0474, 361.1584, 593.3033", \
                            "191.5147, 199.0451, 213.656, 243.0699, 300.5982, 416.7184, 650.0931", \
                            "333.0771, 340.319, 354.9638, 383.8912, 442.3072, 557.6908, 790.0502", \
                            "616.821, 624.5914, 640.7987, 670.3529, 728.3557, 843.0918, 1076.535");
                }
                cell_fall ("qc12t_del_7x7") {
                    index_1 ("5, 12, 30, 80, 200, 500, 1200");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("108.3889, 114.8844, 127.7552, 152.7654, 202.4596, 301.4052, 496.3747", \
                            "110.76, 117.4176, 130.243, 155.2617, 204.9341, 303.9898, 498.4065", \
                            "117.6937, 124.3432, 137.1234, 162.0505, 211.4858, 311.6439, 508.8315", \
                            "137.6318, 144.1801, 157.0604, 181.963, 231.2393, 331.487, 529.2437", \
                            "185.2311, 191.7758, 204.4666, 229.4609, 279.0569, 379.1595, 575.8666", \
                            "296.3373, 303.0178, 315.6914, 339.8614, 389.8447, 488.2231, 687.9513", \
                            "461.0671, 470.1089, 485.4262, 511.5591, 562.061, 661.1708, 855.1424");
                }
                rise_transition ("qc12t_del_7x7") {
                    index_1 ("5, 12, 30, 80, 200, 500, 1200");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("64.03873, 78.9265, 108.308, 170.6578, 292.2339, 520.8843, 1017.124", \
                            "64.39525, 78.91629, 107.8684, 169.9318, 293.6591, 542.3483, 991.8124", \
                            "64.3825, 78.82782, 109.2692, 170.4392, 283.7683, 533.4468, 1025.091", \
                            "64.30856, 78.81774, 109.0959, 169.3649, 287.4222, 534.6905, 1030.149", \
                            "63.63461, 78.64051, 107.6043, 169.4876, 283.6692, 519.8212, 1000.691", \
                            "65.95383, 79.99685, 109.8891, 168.3763, 287.0297, 532.6121, 1019.113", \
                            "89.53209, 101.2757, 125.3233, 176.2026, 292.5926, 532.6029, 1000.248");
                }
                fall_transition ("qc12t_del_7x7") {
                    index_1 ("5, 12, 30, 80, 200, 500, 1200");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("56.30634, 68.21713, 91.8672, 139.508, 236.9192, 433.1461, 840.1416", \
                            "56.13646, 68.35106, 91.64144, 142.0042, 236.4246, 430.5176, 841.5992", \
                            "56.1782, 68.3089, 91.62556, 140.9078, 239.2967, 431.5224, 829.6608", \
                            "56.56125, 68.26535, 92.33137, 141.2726, 237.5178, 433.8966, 839.8243", \
                            "56.6695, 68.37908, 91.64106, 140.9082, 236.0843, 433.2838, 817.9915", \
                            "61.6566, 72.67128, 95.18715, 142.1362, 241.0906, 440.9347, 838.1171", \
                            "95.44116, 104.4968, 122.5827, 165.0313, 253.2238, 434.6261, 826.1491");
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
                    values ("99.01298, 106.3909, 121.1131, 150.1689, 208.7428, 325.4149, 556.7807", \
                            "102.2404, 109.6349, 124.3959, 153.5592, 212.3834, 327.9202, 563.2408", \
                            "110.7564, 118.1892, 132.8958, 162.3837, 221.0749, 337.6186, 570.0429", \
                            "134.9036, 142.3067, 156.9376, 185.9356, 244.6936, 361.6315, 590.0103", \
                            "192.7348, 200.014, 214.8598, 244.1041, 303.1505, 420.1637, 646.8084", \
                            "334.5901, 342.0389, 356.5869, 385.6695, 444.0788, 561.0114, 792.6859", \
                            "620.8013, 630.1361, 645.4846, 674.3335, 731.6919, 847.5493, 1078.863");
                }
                cell_fall ("qc12t_del_7x7") {
                    index_1 ("5, 12, 30, 80, 200, 500, 1200");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("109.8537, 116.3746, 129.115, 153.8903, 203.0969, 302.3405, 500.3072", \
                            "112.4413, 119.0213, 131.7306, 156.5156, 205.9752, 305.0381, 502.6579", \
                            "119.4418, 126.0456, 138.7833, 163.6928, 213.1325, 311.9858, 511.0484", \
                            "139.2596, 145.8257, 158.5163, 183.3944, 233.1055, 332.2735, 526.5879", \
                            "187.0172, 193.4585, 206.0311, 230.9268, 280.7613, 380.0672, 576.195", \
                            "299.4396, 305.9969, 318.4571, 343.5818, 392.6951, 491.4362, 687.9076", \
                            "467.5522, 477.2076, 491.7893, 518.8955, 569.419, 668.0041, 863.8065");
                }
                rise_transition ("qc12t_del_7x7") {
                    index_1 ("5, 12, 30, 80, 200, 500, 1200");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("64.45701, 79.00818, 109.081, 171.8873, 290.6759, 525.2526, 1032.876", \
                            "64.468, 78.4413, 108.6551, 170.4575, 284.6063, 528.3877, 1016.922", \
                            "64.06231, 78.90336, 109.3661, 169.8852, 283.3709, 536.1852, 1010.281", \
                            "64.42667, 78.58333, 108.4292, 169.2724, 284.4459, 522.7237, 992.2357", \
                            "64.18182, 78.75566, 107.543, 172.2506, 290.4687, 533.3879, 999.0196", \
                            "65.40683, 80.019, 110.0386, 172.2803, 284.2353, 540.1981, 997.4531", \
                            "89.20502, 100.1097, 124.4898, 175.3602, 290.6966, 530.8599, 996.3746");
                }
                fall_transition ("qc12t_del_7x7") {
                    index_1 ("5, 12, 30, 80, 200, 500, 1200");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("56.56723, 68.04641, 92.27209, 141.2673, 236.3512, 431.9178, 843.1732", \
                            "56.19364, 68.12765, 92.46464, 141.174, 236.1353, 435.5755, 835.0228", \
                            "56.20088, 68.22884, 91.62558, 142.0866, 236.0496, 433.0265, 828.3608", \
                            "56.33458, 68.28887, 91.64551, 141.083, 236.0603, 431.412, 846.3574", \
                            "56.51366, 67.79087, 91.79164, 141.0538, 236.3205, 430.4759, 828.3456", \
                            "61.44079, 73.10268, 95.54311, 142.5402, 240.6611, 441.5677, 845.1221", \
                            "97.94181, 104.4001, 125.0225, 165.2181, 253.1063, 436.0133, 836.9773");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("qc12t_pwr_7x7") {
                    index_1 ("5, 12, 30, 80, 200, 500, 1200");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.000646182, 0.0006499077, 0.0006544987, 0.0006591889, 0.0006607728, 0.0006595173, 0.0006489526", \
                            "0.0006432274, 0.0006470202, 0.0006516092, 0.0006560103, 0.0006583463, 0.0006578942, 0.0006554633", \
                            "0.0006382566, 0.0006419268, 0.0006472865, 0.000652052, 0.00065375, 0.0006539446, 0.0006529338", \
                            "0.0006276049, 0.0006245901, 0.0006356931, 0.0006394108, 0.0006353403, 0.0006433853, 0.0006338441", \
                            "0.0005902267, 0.0006018977, 0.0005975129, 0.0006120724, 0.0006017537, 0.0006112523, 0.0006038038", \
                            "0.0005630609, 0.0005705472, 0.0005759481, 0.0005745368, 0.0005787348, 0.0005831453, 0.000590193", \
                            "0.0005510575, 0.0005524626, 0.0005564716, 0.0005602801, 0.0005652605, 0.0005698291, 0.0005718007");
                }
                fall_power ("qc12t_pwr_7x7") {
                    index_1 ("5, 12, 30, 80, 200, 500, 1200");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.001396965, 0.001400511, 0.001405499, 0.001409276, 0.001411004, 0.001409132, 0.00140704", \
                            "0.00139497, 0.001399087, 0.001403892, 0.001415894, 0.001409823, 0.001408254, 0.001405926", \
                            "0.001391199, 0.001395211, 0.001400079, 0.001405331, 0.00140748, 0.001406675, 0.001405029", \
                            "0.001399275, 0.001386236, 0.001395154, 0.001396557, 0.001399861, 0.001417488, 0.001400308", \
                            "0.001368207, 0.001371012, 0.001386836, 0.001380112, 0.001382749, 0.001388932, 0.001397717", \
                            "0.001358408, 0.001366753, 0.001368723, 0.00137351, 0.001378767, 0.001385797, 0.001389661", \
                            "0.001362106, 0.001363614, 0.001364152, 0.001365823, 0.001372325, 0.001376488, 0.001385999");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("qc12t_pwr_7x7") {
                    index_1 ("5, 12, 30, 80, 200, 500, 1200");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.0006409635, 0.0006443367, 0.000647449, 0.0006483193, 0.0006420156, 0.0006333948, 0.0006274945", \
                            "0.0006379003, 0.0006411965, 0.0006453529, 0.00064678, 0.0006422645, 0.0006338762, 0.0006252378", \
                            "0.0006312456, 0.0006350369, 0.0006200033, 0.0006427323, 0.0006404439, 0.0006341693, 0.0006251406", \
                            "0.0006191395, 0.0006219312, 0.0006254697, 0.0006281039, 0.0006234248, 0.0006216522, 0.0006114671", \
                            "0.0005754213, 0.0005814098, 0.000586163, 0.0005920604, 0.0006018162, 0.0005942579, 0.0005897412", \
                            "0.0005513229, 0.0005498184, 0.0005571048, 0.0005545788, 0.0005591513, 0.0005661382, 0.0005687338", \
                            "0.0005286136, 0.0005329964, 0.0005348193, 0.0005357352, 0.00054143, 0.0005472811, 0.0005480878");
                }
                fall_power ("qc12t_pwr_7x7") {
                    index_1 ("5, 12, 30, 80, 200, 500, 1200");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.001478179, 0.001481291, 0.001484787, 0.001484826, 0.001479607, 0.00147322, 0.001467521", \
                            "0.001477125, 0.001480706, 0.001484459, 0.00148516, 0.001480229, 0.001473161, 0.001466994", \
                            "0.001473717, 0.001477477, 0.001481418, 0.001484389, 0.001480947, 0.001473792, 0.001467159", \
                            "0.001464883, 0.001467893, 0.001471383, 0.001475484, 0.001495095, 0.001483076, 0.001481105", \
                            "0.001449357, 0.001451756, 0.001459349, 0.001464434, 0.001462035, 0.001469132, 0.00145576", \
                            "0.001440581, 0.00144321, 0.001444286, 0.001451657, 0.001459743, 0.001462226, 0.00146057", \
                            "0.001439246, 0.001442516, 0.00143931, 0.00144289, 0.00144972, 0.001455198, 0.001462269");
                }
            }
        }
    }

    cell ("qc12t__inv_1") {
        /* from python -m quorumcells.char.characterise inv_1 --corner tt_025C_0v50; commit dac923bd879028a88d5b7c6aded8079ced969c86 */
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
            capacitance : 0.001697033;
            rise_capacitance : 0.00169784;
            fall_capacitance : 0.001696226;
            rise_capacitance_range (0.00169784, 0.00169784);
            fall_capacitance_range (0.001696226, 0.001696226);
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
                    values ("20.73593, 27.31239, 41.13261, 68.43563, 123.2581, 232.0268, 451.7068", \
                            "23.9168, 30.54641, 44.5596, 71.74462, 126.6414, 236.0324, 448.5729", \
                            "31.82196, 38.74277, 52.5295, 80.05258, 134.641, 243.4945, 461.3585", \
                            "53.84539, 60.61679, 74.35192, 100.9061, 155.3541, 264.5656, 483.0789", \
                            "99.37481, 111.271, 127.0455, 154.0444, 208.7852, 318.5968, 533.044", \
                            "167.9766, 194.5967, 233.7868, 277.5969, 338.8078, 446.7749, 665.8044", \
                            "243.3754, 295.5112, 387.0208, 483.96, 616.0641, 754.2759, 970.3789");
                }
                cell_fall ("qc12t_del_7x7") {
                    index_1 ("5, 12, 30, 80, 200, 500, 1200");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("19.89498, 26.0916, 38.27833, 63.35226, 112.8916, 212.1222, 412.1573", \
                            "23.43098, 29.59396, 41.86143, 67.2121, 116.7253, 213.8083, 415.9187", \
                            "31.96902, 38.34286, 50.60131, 75.33193, 126.1124, 225.7993, 420.562", \
                            "57.31852, 63.80198, 76.06537, 100.8231, 150.9147, 247.2099, 443.1492", \
                            "116.8678, 124.7974, 136.9451, 161.8149, 210.2952, 310.3118, 507.7758", \
                            "245.3551, 262.3938, 282.9105, 314.6813, 362.3254, 461.5029, 656.6818", \
                            "480.995, 519.6837, 572.585, 632.2584, 710.5632, 812.5969, 1003.125");
                }
                rise_transition ("qc12t_del_7x7") {
                    index_1 ("5, 12, 30, 80, 200, 500, 1200");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("33.70181, 49.18843, 77.8014, 135.7078, 250.0568, 483.6782, 924.9614", \
                            "33.91573, 50.29814, 75.2818, 135.3878, 248.4147, 469.5449, 962.0566", \
                            "33.17185, 48.80746, 77.47424, 131.4449, 246.9886, 481.7292, 946.5056", \
                            "40.98128, 53.92663, 80.9112, 137.5689, 253.3749, 484.8504, 963.1369", \
                            "78.00529, 83.92674, 103.8264, 150.5931, 251.888, 478.7908, 955.385", \
                            "201.1285, 210.2934, 213.7224, 233.9952, 317.3189, 519.7141, 979.2486", \
                            "435.8221, 461.866, 485.0785, 533.2792, 537.8696, 670.9625, 1029.933");
                }
                fall_transition ("qc12t_del_7x7") {
                    index_1 ("5, 12, 30, 80, 200, 500, 1200");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("28.70569, 41.85128, 66.52212, 117.5466, 218.719, 421.0458, 818.0399", \
                            "28.98016, 40.72456, 65.33446, 116.067, 217.7879, 404.1921, 809.5159", \
                            "29.17369, 40.7438, 66.48937, 114.2732, 213.8811, 414.7921, 816.999", \
                            "30.71247, 41.66978, 66.38476, 114.8204, 216.38, 413.6931, 810.3261", \
                            "48.32283, 56.04193, 74.64363, 118.4401, 216.3186, 414.1548, 826.933", \
                            "120.6945, 123.8603, 128.1063, 155.6027, 235.2246, 417.6121, 823.0915", \
                            "281.0729, 301.2032, 311.5393, 320.078, 352.0602, 480.4225, 835.3008");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("qc12t_pwr_7x7") {
                    index_1 ("5, 12, 30, 80, 200, 500, 1200");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.0004103123, 0.0004105782, 0.0004111644, 0.0004114275, 0.0004115358, 0.0004115792, 0.00041148", \
                            "0.0004097963, 0.0004098453, 0.000411077, 0.0004115871, 0.0004241203, 0.0004119082, 0.0004117655", \
                            "0.0004069887, 0.0004087401, 0.0004100481, 0.0004110497, 0.0004116172, 0.0004120705, 0.0004121439", \
                            "0.0004034778, 0.0004054575, 0.0004075482, 0.0004093941, 0.0004180276, 0.0004114677, 0.0004218082", \
                            "0.0004069689, 0.0004072088, 0.0004077172, 0.0004175694, 0.0004189537, 0.0004209865, 0.0004209702", \
                            "0.0004185899, 0.0004136214, 0.0004120661, 0.0004112909, 0.0004161925, 0.0004175899, 0.0004219318", \
                            "0.0004377362, 0.0004283528, 0.0004291097, 0.0004260023, 0.0004182003, 0.0004199647, 0.0004213694");
                }
                fall_power ("qc12t_pwr_7x7") {
                    index_1 ("5, 12, 30, 80, 200, 500, 1200");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("-5.175232e-06, -5.002877e-06, -4.658557e-06, -4.193116e-06, -4.214842e-06, -4.611491e-06, -4.93031e-06", \
                            "-8.972953e-06, -7.429624e-06, -5.824046e-06, -4.762334e-06, -4.441557e-06, -4.53898e-06, -5.0529e-06", \
                            "-1.634849e-05, -1.381134e-05, -1.02415e-05, -7.939206e-06, -5.924694e-06, -5.267044e-06, -6.31446e-06", \
                            "-2.565784e-05, -2.120235e-05, -1.702195e-05, -1.272014e-05, -9.176727e-06, -7.847385e-06, -7.574197e-06", \
                            "-4.000417e-05, -3.624839e-05, -3.136242e-05, -2.548848e-05, -2.019633e-05, -1.602378e-05, -1.433606e-05", \
                            "-3.665533e-05, -4.268087e-05, -4.579392e-05, -4.110271e-05, -3.535424e-05, -2.883275e-05, -2.463377e-05", \
                            "-2.960907e-05, -2.45894e-05, -3.003628e-05, -4.216734e-05, -4.317404e-05, -3.919665e-05, -3.414239e-05");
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
