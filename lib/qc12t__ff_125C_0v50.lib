/* qc12t__ff_125C_0v50: Liberty of the qc12t library at corner ff_125C_0v50
 * (quorumcells library specification, §4, §6). Written by quorumcells.views
 * from each cell's characterisation at ff_125C_0v50 (ngspice runs of its
 * extracted netlist); the tap cell carries its power pins and area only.
 *
 * Input edges of the tables are shaped as the library's cells make them: the
 * output of the third of three inv_1 in a chain, each loaded by four inv_1
 * inputs, at this corner. A table's index_1 is the edge's 10-90 % time S; an
 * edge from t0 passes level L (the fraction of its swing done) at
 * t0 + S*(tau(L) - tau(0)), linear between the levels:
 * edge_levels: 0 0.01 0.02 0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 0.95 0.98 0.99 1
 * edge_rise_tau: -1.15349 -0.999442 -0.904834 -0.736994 -0.573323 -0.36813 -0.219235 -0.100649 0 0.0914255 0.18023 0.276479 0.426677 0.628658 0.883745 0.97803 1.27563
 * edge_fall_tau: -0.576262 -0.55409 -0.533855 -0.485837 -0.421954 -0.309787 -0.208354 -0.108282 0 0.120823 0.264742 0.421936 0.578046 0.701746 0.847901 0.953083 1.29287
 * Side inputs of every measured edge are held at their DC levels from the
 * operating point on: each edge starts in its static state (the operating
 * point, with .ic holding the outputs at their levels in that state), so its
 * side inputs have settled without limit before it.
 * Edge shape from: python -m quorumcells.char.edges --corner ff_125C_0v50 (corner ff_125C_0v50, commit 003285b8a3f8+uncommitted changes)
 * qc12t__c2_vanberkel_1 figures from: python -m quorumcells.char.characterise c2_vanberkel_1 --corner ff_125C_0v50 (corner ff_125C_0v50, commit 003285b8a3f8+uncommitted changes)
 * qc12t__inv_1 figures from: python -m quorumcells.char.characterise inv_1 --corner ff_125C_0v50 (corner ff_125C_0v50, commit 003285b8a3f8+uncommitted changes)
 */
library ("qc12t__ff_125C_0v50") {
    technology (cmos);
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1uA";
    leakage_power_unit : "1pW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    nom_process : 1;
    nom_temperature : 125;
    nom_voltage : 0.5;
    operating_conditions ("ff_125C_0v50") {
        process : 1;
        temperature : 125;
        voltage : 0.5;
    }
    default_operating_conditions : "ff_125C_0v50";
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
        /* from python -m quorumcells.char.characterise c2_vanberkel_1 --corner ff_125C_0v50; commit 003285b8a3f8+uncommitted changes */
        area : 18.768;
        cell_leakage_power : 8387.568;
        leakage_power () {
            when : "!A&!B&!Q";
            value : 5909.824;
        }
        leakage_power () {
            when : "!A&B&!Q";
            value : 6092.116;
        }
        leakage_power () {
            when : "!A&B&Q";
            value : 14023.46;
        }
        leakage_power () {
            when : "A&!B&!Q";
            value : 6092.116;
        }
        leakage_power () {
            when : "A&!B&Q";
            value : 14023.46;
        }
        leakage_power () {
            when : "A&B&Q";
            value : 4184.428;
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
            capacitance : 0.00347003;
            rise_capacitance : 0.003539648;
            fall_capacitance : 0.003400411;
            rise_capacitance_range (0.003404406, 0.003619508);
            fall_capacitance_range (0.003324964, 0.00346933);
            max_transition : 60;
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.0003684861");
                }
                fall_power ("scalar") {
                    values ("0.0004966821");
                }
            }
        }
        pin ("B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.003536487;
            rise_capacitance : 0.003600697;
            fall_capacitance : 0.003472278;
            rise_capacitance_range (0.003464496, 0.003677773);
            fall_capacitance_range (0.003407753, 0.003548452);
            max_transition : 60;
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.0004105686");
                }
                fall_power ("scalar") {
                    values ("0.000552215");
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
                    index_1 ("0.1, 0.9, 2, 4.5, 10, 25, 60");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("3.797485, 3.958475, 4.242487, 4.740164, 5.646893, 7.397316, 10.86385", \
                            "4.097899, 4.258513, 4.542185, 5.039388, 5.944976, 7.692559, 11.15692", \
                            "4.561408, 4.721606, 5.004686, 5.50126, 6.405977, 8.151792, 11.61338", \
                            "5.587216, 5.74918, 6.033396, 6.530183, 7.433699, 9.177214, 12.63515", \
                            "7.512705, 7.688211, 7.991171, 8.507921, 9.425207, 11.16985, 14.6225", \
                            "11.67196, 11.88326, 12.23614, 12.80883, 13.7694, 15.53284, 18.99072", \
                            "18.87015, 19.20068, 19.72616, 20.50796, 21.65722, 23.51985, 26.99767");
                }
                cell_fall ("qc12t_del_7x7") {
                    index_1 ("0.1, 0.9, 2, 4.5, 10, 25, 60");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("3.288567, 3.638767, 4.320401, 5.656521, 8.302358, 13.57691, 24.11686", \
                            "3.602815, 3.954142, 4.638648, 5.978685, 8.626993, 13.90084, 24.4381", \
                            "3.998952, 4.349971, 5.035932, 6.380274, 9.034641, 14.31273, 24.8514", \
                            "4.761932, 5.114496, 5.803227, 7.152301, 9.8137, 15.10004, 25.64322", \
                            "5.761436, 6.128873, 6.833828, 8.199294, 10.87111, 16.16213, 26.70864", \
                            "6.093423, 6.502481, 7.258382, 8.66758, 11.38065, 16.71766, 27.27168", \
                            "2.500882, 3.017081, 3.923294, 5.494706, 8.32045, 13.71403, 24.33368");
                }
                rise_transition ("qc12t_del_7x7") {
                    index_1 ("0.1, 0.9, 2, 4.5, 10, 25, 60");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("1.774246, 1.974938, 2.385956, 3.229907, 4.990726, 8.610316, 15.97754", \
                            "1.7662, 1.96647, 2.374442, 3.216513, 4.972705, 8.593631, 15.95927", \
                            "1.764353, 1.96429, 2.369299, 3.209449, 4.964051, 8.580493, 15.94715", \
                            "1.810073, 2.004343, 2.399372, 3.225512, 4.963684, 8.56744, 15.93374", \
                            "2.040976, 2.225034, 2.598731, 3.387502, 5.07203, 8.618455, 15.93708", \
                            "2.672496, 2.827336, 3.150027, 3.850574, 5.421262, 8.862547, 16.07017", \
                            "4.52624, 4.655325, 4.901642, 5.428502, 6.696092, 9.74542, 16.6061");
                }
                fall_transition ("qc12t_del_7x7") {
                    index_1 ("0.1, 0.9, 2, 4.5, 10, 25, 60");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("2.809748, 3.422277, 4.651722, 7.120793, 12.07481, 21.99599, 41.84823", \
                            "2.808816, 3.420189, 4.648552, 7.116052, 12.06902, 21.99112, 41.83633", \
                            "2.812586, 3.422608, 4.648948, 7.114016, 12.06383, 21.98269, 41.82349", \
                            "2.860953, 3.463309, 4.678345, 7.129421, 12.06479, 21.97163, 41.8054", \
                            "3.112086, 3.693423, 4.871389, 7.268659, 12.14777, 22.00324, 41.79258", \
                            "3.8318, 4.3732, 5.480405, 7.777939, 12.52782, 22.23778, 41.93194", \
                            "5.366215, 5.866196, 6.875346, 8.992483, 13.49035, 22.94635, 42.38573");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                /* measured with side inputs A (rise), !A (fall) */
                cell_rise ("qc12t_del_7x7") {
                    index_1 ("0.1, 0.9, 2, 4.5, 10, 25, 60");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("3.823271, 3.984129, 4.267411, 4.76304, 5.666877, 7.414342, 10.87952", \
                            "4.145256, 4.305822, 4.589142, 5.084826, 5.987702, 7.731647, 11.1939", \
                            "4.614181, 4.774323, 5.057136, 5.552746, 6.455397, 8.198125, 11.65641", \
                            "5.646969, 5.808764, 6.092779, 6.588957, 7.490917, 9.231542, 12.68601", \
                            "7.589595, 7.764913, 8.067582, 8.583671, 9.499444, 11.24131, 14.69156", \
                            "11.78039, 11.99155, 12.34409, 12.91701, 13.87745, 15.63978, 19.09543", \
                            "19.03603, 19.36572, 19.89, 20.67106, 21.82079, 23.68344, 27.15971");
                }
                cell_fall ("qc12t_del_7x7") {
                    index_1 ("0.1, 0.9, 2, 4.5, 10, 25, 60");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("3.300591, 3.646692, 4.320423, 5.644387, 8.276058, 13.53734, 24.06626", \
                            "3.618826, 3.967349, 4.646183, 5.976141, 8.610729, 13.8702, 24.3949", \
                            "4.017502, 4.366386, 5.048259, 6.385124, 9.027893, 14.2922, 24.81786", \
                            "4.787933, 5.138901, 5.8248, 7.169193, 9.822487, 15.09737, 25.62808", \
                            "5.818059, 6.183973, 6.885785, 8.246671, 10.91263, 16.19548, 26.73174", \
                            "6.215691, 6.624671, 7.380044, 8.786995, 11.49547, 16.82183, 27.36628", \
                            "2.702342, 3.220815, 4.129521, 5.703016, 8.528433, 13.9188, 24.5321");
                }
                rise_transition ("qc12t_del_7x7") {
                    index_1 ("0.1, 0.9, 2, 4.5, 10, 25, 60");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("1.78098, 1.984873, 2.397381, 3.243847, 5.007702, 8.625873, 15.98863", \
                            "1.770567, 1.971674, 2.381317, 3.226285, 4.98719, 8.605016, 15.97144", \
                            "1.769085, 1.969237, 2.377088, 3.21642, 4.973985, 8.590566, 15.95294", \
                            "1.814375, 2.0094, 2.404807, 3.230198, 4.969785, 8.577305, 15.93855", \
                            "2.043984, 2.227141, 2.602536, 3.389658, 5.07372, 8.626769, 15.94398", \
                            "2.668825, 2.825709, 3.148953, 3.851599, 5.425104, 8.865408, 16.06798", \
                            "4.503544, 4.637041, 4.885992, 5.416438, 6.689645, 9.747151, 16.60632");
                }
                fall_transition ("qc12t_del_7x7") {
                    index_1 ("0.1, 0.9, 2, 4.5, 10, 25, 60");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("2.8063, 3.418776, 4.647421, 7.11412, 12.06362, 21.97917, 41.82974", \
                            "2.80624, 3.41735, 4.644954, 7.110518, 12.06066, 21.97837, 41.82041", \
                            "2.810858, 3.42083, 4.646366, 7.109588, 12.05665, 21.97178, 41.80984", \
                            "2.85972, 3.462056, 4.675949, 7.125466, 12.05885, 21.96334, 41.79328", \
                            "3.106992, 3.685724, 4.862887, 7.259183, 12.13732, 21.99372, 41.78272", \
                            "3.842627, 4.380871, 5.487114, 7.774739, 12.51352, 22.22002, 41.91508", \
                            "5.402203, 5.898328, 6.902678, 9.012249, 13.49198, 22.93853, 42.36311");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("qc12t_pwr_7x7") {
                    index_1 ("0.1, 0.9, 2, 4.5, 10, 25, 60");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.0007523809, 0.0007348911, 0.00074498, 0.000755598, 0.0007621859, 0.0007630706, 0.0007617896", \
                            "0.0007306669, 0.0007167982, 0.0007265258, 0.0007376838, 0.0007452846, 0.000746768, 0.0007457405", \
                            "0.0006956389, 0.0007022944, 0.0007085032, 0.000719555, 0.0007279275, 0.0007306752, 0.0007305269", \
                            "0.0006779245, 0.0006820452, 0.0006915102, 0.0006983756, 0.0007065262, 0.000710997, 0.0007126458", \
                            "0.000677374, 0.0006800056, 0.0006844476, 0.0006917098, 0.0006978169, 0.0007029404, 0.0007068033", \
                            "0.0007402382, 0.00074038, 0.0007409388, 0.0007425098, 0.000745195, 0.0007489655, 0.000753303", \
                            "0.0009650185, 0.0009621608, 0.0009581354, 0.0009533622, 0.0009490167, 0.0009463664, 0.0009461207");
                }
                fall_power ("qc12t_pwr_7x7") {
                    index_1 ("0.1, 0.9, 2, 4.5, 10, 25, 60");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.001656715, 0.001617344, 0.001622164, 0.001624809, 0.001621996, 0.001609081, 0.001572987", \
                            "0.001649139, 0.00161397, 0.001619543, 0.001623185, 0.001621229, 0.001607081, 0.001570472", \
                            "0.001600148, 0.001605472, 0.001609513, 0.001614682, 0.001614388, 0.001601774, 0.001565467", \
                            "0.001584668, 0.001588427, 0.001596873, 0.001600232, 0.001601709, 0.001591489, 0.00155673", \
                            "0.001580815, 0.001583397, 0.001587382, 0.001595405, 0.0015958, 0.001585126, 0.001551646", \
                            "0.001644659, 0.001643779, 0.001642389, 0.00164105, 0.001641034, 0.001633362, 0.001589806", \
                            "0.001877352, 0.001873155, 0.001866864, 0.001858347, 0.001845842, 0.001823538, 0.00178946");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("qc12t_pwr_7x7") {
                    index_1 ("0.1, 0.9, 2, 4.5, 10, 25, 60");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.0007416243, 0.0007230141, 0.0007308287, 0.0007365826, 0.0007361335, 0.0007299961, 0.0007234488", \
                            "0.0007173756, 0.0007028474, 0.0007112161, 0.0007188644, 0.0007202918, 0.0007146156, 0.0007076574", \
                            "0.0006802413, 0.000686564, 0.0006917669, 0.0007002551, 0.0007035431, 0.0006994919, 0.0006930575", \
                            "0.0006596954, 0.0006635114, 0.0006722932, 0.0006774009, 0.0006819168, 0.0006806873, 0.0006760646", \
                            "0.0006559409, 0.0006582931, 0.0006621743, 0.0006682619, 0.0006720248, 0.0006730755, 0.0006714405", \
                            "0.0007140659, 0.000714038, 0.0007142671, 0.0007151793, 0.0007166057, 0.0007181237, 0.0007188484", \
                            "0.0009319227, 0.0009290718, 0.0009250153, 0.0009200975, 0.0009153483, 0.0009117618, 0.0009097402");
                }
                fall_power ("qc12t_pwr_7x7") {
                    index_1 ("0.1, 0.9, 2, 4.5, 10, 25, 60");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.001734073, 0.001697757, 0.001698851, 0.001695822, 0.001686514, 0.001667884, 0.001627791", \
                            "0.001726838, 0.001694748, 0.001697637, 0.001696589, 0.001688317, 0.001667933, 0.001626476", \
                            "0.001680502, 0.00168469, 0.001687077, 0.001688689, 0.001683057, 0.001664378, 0.001622831", \
                            "0.001662073, 0.001665154, 0.001671912, 0.001673299, 0.001671004, 0.001655667, 0.001615685", \
                            "0.001654624, 0.001656733, 0.00165983, 0.001665918, 0.001663954, 0.001649682, 0.00161164", \
                            "0.001712745, 0.001711583, 0.001709721, 0.001707468, 0.001705507, 0.001695398, 0.001649236", \
                            "0.001938551, 0.001934191, 0.001927555, 0.001918433, 0.00190506, 0.001881617, 0.00184531");
                }
            }
        }
    }

    cell ("qc12t__inv_1") {
        /* from python -m quorumcells.char.characterise inv_1 --corner ff_125C_0v50; commit 003285b8a3f8+uncommitted changes */
        area : 5.6304;
        cell_leakage_power : 3428.953;
        leakage_power () {
            when : "!A&Y";
            value : 91.01482;
        }
        leakage_power () {
            when : "A&!Y";
            value : 6766.891;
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
            capacitance : 0.001814641;
            rise_capacitance : 0.001859126;
            fall_capacitance : 0.001770156;
            rise_capacitance_range (0.001859126, 0.001859126);
            fall_capacitance_range (0.001770156, 0.001770156);
            max_transition : 60;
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
                    index_1 ("0.1, 0.9, 2, 4.5, 10, 25, 60");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.3264626, 0.421853, 0.6110838, 0.9879389, 1.739836, 3.244335, 6.250086", \
                            "0.6846987, 0.7926357, 0.9894408, 1.36697, 2.117855, 3.621022, 6.627378", \
                            "1.033361, 1.200203, 1.45737, 1.877285, 2.641794, 4.141855, 7.146235", \
                            "1.413103, 1.74312, 2.221683, 2.857393, 3.772906, 5.330654, 8.330153", \
                            "1.532802, 2.131651, 3.023918, 4.244049, 5.76673, 7.749648, 10.93363", \
                            "0.4330398, 1.523876, 3.202053, 5.591746, 8.736649, 12.59852, 17.22176", \
                            "-4.183838, -2.416909, 0.4102242, 4.617497, 10.38451, 17.90669, 27.07777");
                }
                cell_fall ("qc12t_del_7x7") {
                    index_1 ("0.1, 0.9, 2, 4.5, 10, 25, 60");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("1.091254, 1.429875, 2.096803, 3.419504, 6.0558, 11.32256, 21.85253", \
                            "1.442242, 1.788876, 2.468713, 3.806603, 6.456155, 11.73204, 22.26768", \
                            "1.975057, 2.338417, 3.020353, 4.360509, 7.015972, 12.29875, 22.83933", \
                            "2.977373, 3.444816, 4.257558, 5.658267, 8.311581, 13.59751, 24.14383", \
                            "4.780093, 5.407806, 6.468835, 8.249632, 11.18119, 16.48891, 27.03077", \
                            "8.861993, 9.826966, 11.3219, 13.80583, 17.75494, 24.16156, 34.9791", \
                            "16.66646, 18.17027, 20.66532, 24.39663, 29.84719, 38.5012, 52.25802");
                }
                rise_transition ("qc12t_del_7x7") {
                    index_1 ("0.1, 0.9, 2, 4.5, 10, 25, 60");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.4921721, 0.698391, 1.110584, 1.933954, 3.58311, 6.881018, 13.46768", \
                            "0.6453058, 0.821841, 1.193275, 1.978337, 3.59749, 6.883985, 13.4763", \
                            "1.080934, 1.237282, 1.554427, 2.238394, 3.743525, 6.940707, 13.48746", \
                            "2.108277, 2.312779, 2.632754, 3.219237, 4.494466, 7.375052, 13.66456", \
                            "3.967931, 4.396441, 4.97391, 5.699492, 6.844132, 9.25229, 14.80383", \
                            "7.70613, 8.638935, 9.973962, 11.66972, 13.5987, 15.97588, 20.50505", \
                            "14.00555, 15.77813, 18.42615, 22.02563, 26.4374, 31.31522, 36.60151");
                }
                fall_transition ("qc12t_del_7x7") {
                    index_1 ("0.1, 0.9, 2, 4.5, 10, 25, 60");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("1.446414, 2.066422, 3.30714, 5.787636, 10.75306, 20.67784, 40.53456", \
                            "1.470555, 2.079178, 3.311134, 5.78741, 10.75129, 20.68122, 40.53549", \
                            "1.664055, 2.238266, 3.415645, 5.831613, 10.75741, 20.67757, 40.53088", \
                            "2.21966, 2.807268, 3.927226, 6.210192, 10.96018, 20.72161, 40.53823", \
                            "3.277128, 3.967386, 5.230787, 7.501512, 11.97375, 21.33544, 40.68052", \
                            "5.751134, 6.623087, 8.20669, 10.93539, 15.66421, 24.51303, 42.82665", \
                            "10.71267, 12.06851, 14.08347, 17.46198, 23.26339, 33.27613, 50.9456");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("qc12t_pwr_7x7") {
                    index_1 ("0.1, 0.9, 2, 4.5, 10, 25, 60");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.0004844255, 0.0004848868, 0.0004852155, 0.0004855393, 0.000485484, 0.0004854685, 0.0004853624", \
                            "0.0004797634, 0.0004818081, 0.0004835776, 0.0004849743, 0.000485746, 0.000486184, 0.0004861344", \
                            "0.0004790054, 0.0004811176, 0.0004833261, 0.0004852186, 0.0004865, 0.0004871896, 0.0004873555", \
                            "0.0004871766, 0.0004875069, 0.0004881643, 0.0004891695, 0.0004900229, 0.000490522, 0.000490654", \
                            "0.0005217823, 0.0005177105, 0.0005128287, 0.0005082229, 0.0005044723, 0.0005018932, 0.0004999691", \
                            "0.000645486, 0.0006334316, 0.0006161669, 0.0005947832, 0.0005725123, 0.0005530666, 0.0005385224", \
                            "0.0009710193, 0.0009481121, 0.0009128184, 0.0008637567, 0.0008029004, 0.0007376051, 0.0006783101");
                }
                fall_power ("qc12t_pwr_7x7") {
                    index_1 ("0.1, 0.9, 2, 4.5, 10, 25, 60");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("-4.112185e-05, -3.989324e-05, -4.096682e-05, -4.678709e-05, -6.12055e-05, -9.185731e-05, -0.0001541964", \
                            "-8.114203e-05, -7.594537e-05, -7.105952e-05, -7.017007e-05, -7.89394e-05, -0.0001057566, -0.0001657969", \
                            "-0.0001046612, -0.0001004746, -9.583871e-05, -9.36059e-05, -9.965036e-05, -0.000123495, -0.0001813", \
                            "-0.0001333532, -0.0001324625, -0.0001312102, -0.000131232, -0.0001374415, -0.0001593997, -0.0002146443", \
                            "-0.0001685411, -0.0001733513, -0.0001797822, -0.0001880177, -0.0002005093, -0.0002258007, -0.0002814395", \
                            "-0.0002238103, -0.0002387321, -0.000260338, -0.0002888202, -0.0003240762, -0.0003687356, -0.0004375282", \
                            "-0.0002972263, -0.0003284863, -0.0003749492, -0.0004381115, -0.0005187476, -0.0006163744, -0.0007342884");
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
