/* qc12t__ss_n40C_0v50: Liberty of the qc12t library at corner ss_n40C_0v50
 * (quorumcells library specification, §4, §6). Written by quorumcells.views
 * from each cell's characterisation at ss_n40C_0v50 (ngspice runs of its
 * extracted netlist); the tap cell carries its power pins and area only.
 *
 * Input edges of the tables are shaped as the library's cells make them: the
 * output of the third of three inv_1 in a chain, each loaded by four inv_1
 * inputs, at this corner. A table's index_1 is the edge's 10-90 % time S; an
 * edge from t0 passes level L (the fraction of its swing done) at
 * t0 + S*(tau(L) - tau(0)), linear between the levels:
 * edge_levels: 0 0.01 0.02 0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 0.95 0.98 0.99 1
 * edge_rise_tau: -0.629604 -0.596481 -0.567534 -0.50334 -0.426889 -0.309052 -0.203326 -0.102764 0 0.111446 0.235116 0.37721 0.573111 0.804672 1.00311 1.06657 1.25864
 * edge_fall_tau: -0.731685 -0.689638 -0.653168 -0.572643 -0.476177 -0.327685 -0.202355 -0.0976424 0 0.100527 0.210431 0.34017 0.523823 0.692541 0.898453 0.963381 1.14631
 * Side inputs of every measured edge are held at their DC levels from the
 * operating point on: each edge starts in its static state (the operating
 * point, with .ic holding the outputs at their levels in that state), so its
 * side inputs have settled without limit before it.
 * Edge shape from: python -m quorumcells.char.edges --corner ss_n40C_0v50 (corner ss_n40C_0v50, commit 003285b8a3f8+uncommitted changes)
 * qc12t__c2_vanberkel_1 figures from: python -m quorumcells.char.characterise c2_vanberkel_1 --corner ss_n40C_0v50 (corner ss_n40C_0v50, commit 003285b8a3f8+uncommitted changes)
 * qc12t__inv_1 figures from: python -m quorumcells.char.characterise inv_1 --corner ss_n40C_0v50 (corner ss_n40C_0v50, commit 003285b8a3f8+uncommitted changes)
 */
library ("qc12t__ss_n40C_0v50") {
    technology (cmos);
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1uA";
    leakage_power_unit : "1pW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    nom_process : 1;
    nom_temperature : -40;
    nom_voltage : 0.5;
    operating_conditions ("ss_n40C_0v50") {
        process : 1;
        temperature : -40;
        voltage : 0.5;
    }
    default_operating_conditions : "ss_n40C_0v50";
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
        /* from python -m quorumcells.char.characterise c2_vanberkel_1 --corner ss_n40C_0v50; commit 003285b8a3f8+uncommitted changes */
        area : 18.768;
        cell_leakage_power : 0.0003520319;
        leakage_power () {
            when : "!A&!B&!Q";
            value : 0.0002637864;
        }
        leakage_power () {
            when : "!A&B&!Q";
            value : 0.0002984809;
        }
        leakage_power () {
            when : "!A&B&Q";
            value : 0.0005617814;
        }
        leakage_power () {
            when : "A&!B&!Q";
            value : 0.0002984809;
        }
        leakage_power () {
            when : "A&!B&Q";
            value : 0.0005616179;
        }
        leakage_power () {
            when : "A&B&Q";
            value : 0.0001280443;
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
            capacitance : 0.002925954;
            rise_capacitance : 0.002898093;
            fall_capacitance : 0.002953815;
            rise_capacitance_range (0.002882015, 0.002908957);
            fall_capacitance_range (0.002921838, 0.002989647);
            max_transition : 150000;
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.0003161236");
                }
                fall_power ("scalar") {
                    values ("0.0004065577");
                }
            }
        }
        pin ("B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00298192;
            rise_capacitance : 0.002953004;
            fall_capacitance : 0.003010836;
            rise_capacitance_range (0.002943413, 0.002959632);
            fall_capacitance_range (0.00300043, 0.003030787);
            max_transition : 150000;
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.0003457138");
                }
                fall_power ("scalar") {
                    values ("0.0004596204");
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
                    index_1 ("500, 4000, 8000, 17000, 35000, 70000, 150000");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("10573.26, 11376.24, 12975.9, 16130.59, 22418.91, 35008.71, 60070.43", \
                            "13145.82, 13948.17, 15548.48, 18713.61, 25012.25, 37587.36, 62662.77", \
                            "16082.79, 16881.56, 18483.13, 21635.74, 27929.49, 40527.58, 65658.17", \
                            "22527.89, 23333.23, 24920.74, 28070.43, 34378.75, 46962.33, 72067.65", \
                            "33972.06, 34771.18, 36359.7, 39515.51, 45791.87, 58395.63, 83485.04", \
                            "52978.65, 53799.27, 55397.09, 58555.58, 64840.39, 77373.47, 102520.3", \
                            "90612.68, 91528.26, 93216.63, 96405.34, 102686, 115247.7, 140382.2");
                }
                cell_fall ("qc12t_del_7x7") {
                    index_1 ("500, 4000, 8000, 17000, 35000, 70000, 150000");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("11289.63, 11887.08, 13057.37, 15356.8, 19882.97, 28929.96, 47032.3", \
                            "13175.5, 13771.82, 14946.72, 17238.1, 21783.22, 30838.18, 48929.19", \
                            "15332.98, 15929, 17103.09, 19390.53, 23938.82, 32968.38, 51018.02", \
                            "20073.64, 20676.22, 21849.25, 24130.08, 28680.56, 37730.13, 55850.95", \
                            "28459.12, 29070.43, 30246.84, 32549.46, 37109.81, 46172.19, 64249.31", \
                            "42272.17, 42910.07, 44117.94, 46437.96, 50995.08, 60063.46, 78140.9", \
                            "67918.95, 68651, 69985.25, 72412.26, 77007.07, 86054.17, 104051.3");
                }
                rise_transition ("qc12t_del_7x7") {
                    index_1 ("500, 4000, 8000, 17000, 35000, 70000, 150000");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("6592.655, 8141.846, 11281.7, 17630.2, 30379.82, 55916.04, 106990.1", \
                            "6583.364, 8135.581, 11283.02, 17630.04, 30381.67, 55917.11, 106990.3", \
                            "6580.956, 8136.96, 11281.93, 17629, 30382.21, 55909.31, 106982.7", \
                            "6616.542, 8156.85, 11295.4, 17630.78, 30379.95, 55908.5, 106986.6", \
                            "6964.097, 8460.367, 11515.54, 17764.49, 30452.96, 55961.32, 107019.4", \
                            "7753.462, 9167.427, 12102.94, 18179.64, 30670.54, 56081.31, 107126.1", \
                            "9243.958, 10515.73, 13278.95, 19127.86, 31291.81, 56429.15, 107323.2");
                }
                fall_transition ("qc12t_del_7x7") {
                    index_1 ("500, 4000, 8000, 17000, 35000, 70000, 150000");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("5316.447, 6446.046, 8696.946, 13263.97, 22462.8, 40901.38, 77858.38", \
                            "5315.139, 6443.955, 8696.812, 13253.94, 22460.04, 40908.44, 77849.96", \
                            "5312.956, 6439.62, 8697.185, 13257.67, 22457.42, 40930.81, 77855.13", \
                            "5334.444, 6461.842, 8711.264, 13262.02, 22464.14, 40933.02, 77858.69", \
                            "5592.887, 6694.291, 8917.051, 13434.17, 22574.18, 40998.44, 77900.69", \
                            "6183.109, 7236.174, 9399.238, 13821.01, 22843.1, 41156.14, 78097.38", \
                            "7962.098, 8903.135, 10881.84, 15056.15, 23746.47, 41703.63, 78343.34");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                /* measured with side inputs A (rise), !A (fall) */
                cell_rise ("qc12t_del_7x7") {
                    index_1 ("500, 4000, 8000, 17000, 35000, 70000, 150000");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("10622.72, 11425.42, 13018.07, 16156.4, 22411.6, 34963.13, 59995.9", \
                            "13231.22, 14032.95, 15633.86, 18793.5, 25082.65, 37632.2, 62672.43", \
                            "16178.38, 16978.71, 18575.13, 21723.23, 28016.3, 40598.3, 65700.37", \
                            "22645.89, 23450.62, 25035.16, 28185.67, 34488.37, 47063.84, 72154.36", \
                            "34157.37, 34953.18, 36539.79, 39692.06, 45965.83, 58564.22, 83640.7", \
                            "53268.09, 54087.94, 55681.43, 58843.04, 65115.51, 77642.54, 102780.3", \
                            "91057.7, 91973.89, 93664.84, 96854.95, 103136.1, 115681.6, 140815.4");
                }
                cell_fall ("qc12t_del_7x7") {
                    index_1 ("500, 4000, 8000, 17000, 35000, 70000, 150000");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("11457.05, 12054.83, 13211.47, 15499.1, 20008.34, 29030.76, 47112.32", \
                            "13350.07, 13952.37, 15126.28, 17399.53, 21940.05, 30971.8, 49036.76", \
                            "15517.91, 16115.67, 17291.73, 19576.32, 24104.04, 33117.79, 51154.29", \
                            "20293.43, 20892.28, 22062.68, 24350.15, 28879.79, 37919.87, 56029.35", \
                            "28759.28, 29368.4, 30544.79, 32847.95, 37410.33, 46455.4, 64531.04", \
                            "42696.49, 43331.38, 44540.29, 46859.99, 51422.36, 60468.05, 78546.1", \
                            "68621.67, 69352.74, 70684.69, 73112.31, 77709.71, 86783.7, 104763.3");
                }
                rise_transition ("qc12t_del_7x7") {
                    index_1 ("500, 4000, 8000, 17000, 35000, 70000, 150000");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("6590.111, 8140.865, 11283.95, 17632.07, 30381.28, 55917.24, 106994", \
                            "6586.173, 8137.34, 11283.74, 17629.93, 30382.52, 55917.25, 106991.4", \
                            "6585.125, 8137.768, 11282.19, 17628.73, 30382.43, 55909.2, 106984.1", \
                            "6614.872, 8158.806, 11295.58, 17631.58, 30380.47, 55907.99, 106986.1", \
                            "6956.242, 8448.429, 11508.82, 17756.59, 30447.96, 55955.38, 107018.1", \
                            "7748.052, 9159.655, 12099.52, 18164, 30656.71, 56066.78, 107112.9", \
                            "9237.108, 10523.7, 13293.65, 19127.29, 31289.31, 56410.75, 107305.4");
                }
                fall_transition ("qc12t_del_7x7") {
                    index_1 ("500, 4000, 8000, 17000, 35000, 70000, 150000");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("5305.166, 6433.812, 8690.84, 13257.42, 22459.28, 40900.03, 77853.3", \
                            "5306.652, 6429.94, 8689.685, 13253.86, 22451.43, 40905.37, 77843.82", \
                            "5312.417, 6429.078, 8687.219, 13255.56, 22450.87, 40925.63, 77845.65", \
                            "5336.606, 6453.814, 8705.52, 13261.53, 22457.47, 40932.08, 77850.14", \
                            "5588.067, 6692.133, 8911.104, 13423.48, 22564.38, 40988.37, 77901.13", \
                            "6174.624, 7233.182, 9397.52, 13816.59, 22827.72, 41149.94, 78081.98", \
                            "7972.148, 8878.627, 10889.78, 15038.17, 23731.5, 41695.91, 78330.5");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("qc12t_pwr_7x7") {
                    index_1 ("500, 4000, 8000, 17000, 35000, 70000, 150000");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.0005418658, 0.000543876, 0.0005470539, 0.0005501722, 0.0005515906, 0.0005516756, 0.0005509427", \
                            "0.000539938, 0.0005418981, 0.0005448677, 0.0005481658, 0.0005509664, 0.0005521629, 0.0005515293", \
                            "0.0005360123, 0.0005379637, 0.0005406901, 0.0005438514, 0.0005473647, 0.000549543, 0.0005499578", \
                            "0.0005300893, 0.0005316658, 0.0005342459, 0.0005377288, 0.0005414087, 0.0005443449, 0.0005459499", \
                            "0.0005244468, 0.0005265118, 0.000528519, 0.000531748, 0.000535248, 0.0005385004, 0.0005408909", \
                            "0.0005159886, 0.0005175217, 0.0005197879, 0.0005227364, 0.0005260277, 0.0005295093, 0.0005326891", \
                            "0.000508684, 0.0005106873, 0.0005131946, 0.0005162992, 0.0005192511, 0.0005231528, 0.0005267026");
                }
                fall_power ("qc12t_pwr_7x7") {
                    index_1 ("500, 4000, 8000, 17000, 35000, 70000, 150000");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.00131701, 0.001319427, 0.001321669, 0.00132318, 0.001323255, 0.001321848, 0.001320555", \
                            "0.001316239, 0.001318499, 0.001321001, 0.001323946, 0.001325554, 0.001324989, 0.001323332", \
                            "0.001312938, 0.0013149, 0.001317571, 0.001320886, 0.001323404, 0.00132422, 0.001323196", \
                            "0.001307571, 0.001309263, 0.001311884, 0.001315098, 0.001318621, 0.001321066, 0.001321438", \
                            "0.001300418, 0.001302523, 0.001305174, 0.001308622, 0.001312698, 0.001315957, 0.001317824", \
                            "0.001293516, 0.001295171, 0.001297496, 0.001301071, 0.001304886, 0.001308967, 0.001312333", \
                            "0.001284806, 0.001286905, 0.001289634, 0.001293037, 0.001297103, 0.00130142, 0.001305978");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("qc12t_pwr_7x7") {
                    index_1 ("500, 4000, 8000, 17000, 35000, 70000, 150000");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.0005227748, 0.0005244888, 0.0005264222, 0.0005258705, 0.0005206718, 0.0005132487, 0.0005063274", \
                            "0.0005199125, 0.0005217243, 0.0005243856, 0.000526892, 0.0005275505, 0.0005239159, 0.0005161699", \
                            "0.0005151876, 0.0005170328, 0.000519501, 0.0005221092, 0.0005244856, 0.0005238662, 0.0005187404", \
                            "0.000508401, 0.0005098657, 0.0005121902, 0.0005152637, 0.0005181796, 0.0005196231, 0.0005179594", \
                            "0.0005017311, 0.0005036149, 0.0005053491, 0.000508239, 0.0005111192, 0.0005133981, 0.0005139592", \
                            "0.0004917275, 0.0004931407, 0.000495272, 0.0004978915, 0.0005006581, 0.00050345, 0.0005054303", \
                            "0.0004825161, 0.0004844821, 0.0004869413, 0.0004899122, 0.0004924416, 0.0004956752, 0.0004984059");
                }
                fall_power ("qc12t_pwr_7x7") {
                    index_1 ("500, 4000, 8000, 17000, 35000, 70000, 150000");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.001409685, 0.001411574, 0.001412137, 0.001409694, 0.001403719, 0.001396004, 0.001389829", \
                            "0.001408423, 0.001410473, 0.001412408, 0.001413648, 0.001411395, 0.001404822, 0.001396843", \
                            "0.001404324, 0.00140611, 0.001408358, 0.0014106, 0.001410684, 0.0014069, 0.00139978", \
                            "0.001397851, 0.001399329, 0.001401655, 0.00140415, 0.001406265, 0.001405915, 0.001401568", \
                            "0.001389755, 0.001391453, 0.001393892, 0.001396738, 0.001399837, 0.001401412, 0.00140022", \
                            "0.001380897, 0.001382219, 0.001384469, 0.001387598, 0.001390728, 0.001393725, 0.001395212", \
                            "0.001370618, 0.001372593, 0.001375075, 0.001378232, 0.001381864, 0.001385463, 0.00138879");
                }
            }
        }
    }

    cell ("qc12t__inv_1") {
        /* from python -m quorumcells.char.characterise inv_1 --corner ss_n40C_0v50; commit 003285b8a3f8+uncommitted changes */
        area : 5.6304;
        cell_leakage_power : 0.0001062518;
        leakage_power () {
            when : "!A&Y";
            value : 2.94903e-05;
        }
        leakage_power () {
            when : "A&!Y";
            value : 0.0001830133;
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
            capacitance : 0.001452115;
            rise_capacitance : 0.001432775;
            fall_capacitance : 0.001471455;
            rise_capacitance_range (0.001432775, 0.001432775);
            fall_capacitance_range (0.001471455, 0.001471455);
            max_transition : 150000;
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
                    index_1 ("500, 4000, 8000, 17000, 35000, 70000, 150000");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("2426.947, 3210.788, 4777.875, 7902.799, 14154.79, 26653.06, 51646.46", \
                            "4566.85, 5355.826, 6921.616, 10054.47, 16300.6, 28812.49, 53788.81", \
                            "6809.296, 7744.565, 9376.842, 12514.33, 18763.09, 31257.61, 56286.68", \
                            "10986.3, 12278.94, 14463.66, 18004.38, 24306.38, 36805.87, 61820.88", \
                            "17881.92, 19793.53, 22881.91, 27682.26, 35185.09, 47853.07, 72837.13", \
                            "28579.93, 31804.02, 36549.01, 43426.76, 53517.46, 68934.17, 94423.94", \
                            "47701.43, 53184.22, 61411.38, 73044.1, 88276.9, 109874.2, 142130.2");
                }
                cell_fall ("qc12t_del_7x7") {
                    index_1 ("500, 4000, 8000, 17000, 35000, 70000, 150000");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("1963.623, 2532.539, 3662.912, 5928.677, 10451.28, 19493.47, 37576.19", \
                            "4837.823, 5412.657, 6545.494, 8807.05, 13338.26, 22369.96, 40468.83", \
                            "7852.486, 8597.791, 9841.453, 12117.36, 16645.83, 25684.96, 43724.92", \
                            "13543.9, 14748.69, 16650.58, 19441.95, 24071.11, 33109.67, 51175.27", \
                            "23172.13, 25098.45, 28119.15, 32484.83, 38568.27, 47962.73, 66018.45", \
                            "39712.55, 42529.09, 47105.37, 53886.64, 63363.25, 76014.77, 94951.7", \
                            "72482.01, 77768.07, 85162.47, 95657.24, 110894.2, 131368.3, 158549.2");
                }
                rise_transition ("qc12t_del_7x7") {
                    index_1 ("500, 4000, 8000, 17000, 35000, 70000, 150000");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("3856.055, 5474.809, 8717.902, 15200.94, 28169.62, 54107.54, 105984.7", \
                            "4209.445, 5741.015, 8866.8, 15237.07, 28175.36, 54105.39, 105986.1", \
                            "5137.684, 6563.951, 9515.599, 15664.4, 28296.62, 54116.44, 105974.3", \
                            "7559.512, 9031.433, 11740.99, 17427.73, 29469.77, 54550.58, 105997.9", \
                            "11953.25, 13720.29, 16956.51, 22387.32, 33365.28, 57143.99, 107074.2", \
                            "19954.88, 22217.87, 26029.26, 32505.25, 43509.93, 65054.93, 112363.1", \
                            "36754.96, 40466.88, 45226.24, 53218.69, 66355.43, 88866.13, 131133.9");
                }
                fall_transition ("qc12t_del_7x7") {
                    index_1 ("500, 4000, 8000, 17000, 35000, 70000, 150000");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("2746.602, 3900.293, 6210.64, 10828.56, 20066.37, 38540.36, 75492.46", \
                            "3174.108, 4222.351, 6397.666, 10886.42, 20075.17, 38552.45, 75498.57", \
                            "4299.569, 5231.246, 7195.426, 11397.49, 20238.5, 38556.29, 75509.03", \
                            "6849.721, 7987.991, 9884.336, 13591.58, 21696.58, 39097.24, 75554.25", \
                            "10923.61, 12599.84, 15327.06, 19319.71, 26499.62, 42368.93, 76963.93", \
                            "17984.43, 20289.69, 23938.68, 29663.17, 37887.57, 52116.37, 83540.13", \
                            "33725.62, 36281.2, 41219.48, 49150.66, 60966.7, 78224.8, 106504.9");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("qc12t_pwr_7x7") {
                    index_1 ("500, 4000, 8000, 17000, 35000, 70000, 150000");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.0004085805, 0.000408841, 0.0004091491, 0.000409272, 0.0004094089, 0.0004094292, 0.0004094645", \
                            "0.0004050924, 0.0004060808, 0.0004070885, 0.0004080751, 0.0004086597, 0.0004090337, 0.0004092796", \
                            "0.0004030845, 0.0004041833, 0.00040567, 0.0004068907, 0.0004079923, 0.000408577, 0.0004090232", \
                            "0.0004009355, 0.0004020425, 0.0004034891, 0.0004052083, 0.0004066241, 0.000407803, 0.0004085325", \
                            "0.0003986631, 0.0003997438, 0.0004014659, 0.0004030961, 0.0004048427, 0.0004064505, 0.000407645", \
                            "0.0003961915, 0.0003976905, 0.0003992545, 0.0004012602, 0.0004030199, 0.0004048929, 0.0004065422", \
                            "0.0003952157, 0.0003955034, 0.0003968169, 0.0003988803, 0.0004008573, 0.0004028363, 0.0004047433");
                }
                fall_power ("qc12t_pwr_7x7") {
                    index_1 ("500, 4000, 8000, 17000, 35000, 70000, 150000");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("-7.945738e-06, -7.685663e-06, -7.371477e-06, -7.108146e-06, -6.952397e-06, -6.887757e-06, -6.869916e-06", \
                            "-1.260577e-05, -1.136019e-05, -9.907327e-06, -8.804589e-06, -7.907565e-06, -7.400248e-06, -7.121886e-06", \
                            "-1.554518e-05, -1.391733e-05, -1.209737e-05, -1.026008e-05, -8.955675e-06, -7.966371e-06, -7.424568e-06", \
                            "-1.863165e-05, -1.703774e-05, -1.490487e-05, -1.273003e-05, -1.05442e-05, -9.034955e-06, -8.027569e-06", \
                            "-2.216147e-05, -2.023639e-05, -1.793275e-05, -1.552267e-05, -1.294377e-05, -1.069162e-05, -9.068167e-06", \
                            "-2.493776e-05, -2.316774e-05, -2.107179e-05, -1.849214e-05, -1.57913e-05, -1.305447e-05, -1.073428e-05", \
                            "-2.736023e-05, -2.601995e-05, -2.419833e-05, -2.189327e-05, -1.908646e-05, -1.623151e-05, -1.337858e-05");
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
