/* qc12t__tt_025C_1v80: Liberty of the qc12t library at corner tt_025C_1v80
 * (quorumcells library specification, §4, §6). Written by quorumcells.views
 * from each cell's characterisation at tt_025C_1v80 (ngspice runs of its
 * extracted netlist); the tap cell carries its power pins and area only.
 *
 * Input edges of the tables are shaped as the library's cells make them: the
 * output of the third of three inv_1 in a chain, each loaded by four inv_1
 * inputs, at this corner. A table's index_1 is the edge's 10-90 % time S; an
 * edge from t0 passes level L (the fraction of its swing done) at
 * t0 + S*(tau(L) - tau(0)), linear between the levels:
 * edge_levels: 0 0.01 0.02 0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 0.95 0.98 0.99 1
 * edge_rise_tau: -0.625079 -0.585821 -0.554667 -0.49021 -0.415874 -0.302242 -0.203048 -0.107789 0 0.112505 0.262566 0.398707 0.584126 0.753613 0.96879 1.12886 1.65628
 * edge_fall_tau: -0.654507 -0.62346 -0.594937 -0.529814 -0.448583 -0.317117 -0.20427 -0.100323 0 0.102084 0.209508 0.337826 0.551417 0.703441 0.887299 1.02289 1.471
 * Side inputs of every measured edge are held at their DC levels from the
 * operating point on: each edge starts in its static state (the operating
 * point, with .ic holding the outputs at their levels in that state), so its
 * side inputs have settled without limit before it.
 * Edge shape from: python -m quorumcells.char.edges --corner tt_025C_1v80 (corner tt_025C_1v80, commit 003285b8a3f8+uncommitted changes)
 * qc12t__c2_vanberkel_1 figures from: python -m quorumcells.char.characterise c2_vanberkel_1 --corner tt_025C_1v80 (corner tt_025C_1v80, commit 003285b8a3f8+uncommitted changes)
 * qc12t__inv_1 figures from: python -m quorumcells.char.characterise inv_1 --corner tt_025C_1v80 (corner tt_025C_1v80, commit 003285b8a3f8+uncommitted changes)
 */
library ("qc12t__tt_025C_1v80") {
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
    nom_voltage : 1.8;
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        temperature : 25;
        voltage : 1.8;
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 1.8);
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
        /* from python -m quorumcells.char.characterise c2_vanberkel_1 --corner tt_025C_1v80; commit 003285b8a3f8+uncommitted changes */
        area : 18.768;
        cell_leakage_power : 429.788;
        leakage_power () {
            when : "!A&!B&!Q";
            value : 380.5078;
        }
        leakage_power () {
            when : "!A&B&!Q";
            value : 384.0255;
        }
        leakage_power () {
            when : "!A&B&Q";
            value : 707.0132;
        }
        leakage_power () {
            when : "A&!B&!Q";
            value : 384.0255;
        }
        leakage_power () {
            when : "A&!B&Q";
            value : 707.0131;
        }
        leakage_power () {
            when : "A&B&Q";
            value : 16.14298;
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
            capacitance : 0.003727068;
            rise_capacitance : 0.003891179;
            fall_capacitance : 0.003562957;
            rise_capacitance_range (0.003575834, 0.004062549);
            fall_capacitance_range (0.003370054, 0.003725884);
            max_transition : 1.4;
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.005348422");
                }
                fall_power ("scalar") {
                    values ("0.007158711");
                }
            }
        }
        pin ("B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.003782728;
            rise_capacitance : 0.003946317;
            fall_capacitance : 0.00361914;
            rise_capacitance_range (0.003616934, 0.00411719);
            fall_capacitance_range (0.00344645, 0.003774957);
            max_transition : 1.4;
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.005772934");
                }
                fall_power ("scalar") {
                    values ("0.007873158");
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
                    index_1 ("0.0025, 0.025, 0.05, 0.12, 0.27, 0.6, 1.4");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.06771461, 0.07457402, 0.08786415, 0.1138636, 0.1653963, 0.2682501, 0.4739639", \
                            "0.07398646, 0.08088968, 0.09426042, 0.1203519, 0.171927, 0.2747572, 0.4803664", \
                            "0.07963274, 0.08655931, 0.1000001, 0.1262009, 0.1778729, 0.2807517, 0.4863205", \
                            "0.09039773, 0.09740576, 0.1109647, 0.1373916, 0.1893262, 0.2923794, 0.497993", \
                            "0.1013779, 0.1084608, 0.1221371, 0.1486847, 0.200913, 0.3042923, 0.5100727", \
                            "0.1059229, 0.113241, 0.1271469, 0.1538377, 0.2060844, 0.3095345, 0.515573", \
                            "0.08350575, 0.09162555, 0.1063951, 0.1336214, 0.1860129, 0.2896104, 0.4955203");
                }
                cell_fall ("qc12t_del_7x7") {
                    index_1 ("0.0025, 0.025, 0.05, 0.12, 0.27, 0.6, 1.4");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.08241229, 0.08840376, 0.09938599, 0.1193375, 0.1562362, 0.2270975, 0.3673671", \
                            "0.08932492, 0.09535171, 0.1063825, 0.1263805, 0.1633072, 0.2341767, 0.374445", \
                            "0.09612311, 0.1021712, 0.1132446, 0.1332983, 0.170273, 0.2411706, 0.3814441", \
                            "0.1117718, 0.1179412, 0.1292201, 0.1495486, 0.186782, 0.2578319, 0.3981632", \
                            "0.1345806, 0.1409638, 0.1526353, 0.1735774, 0.211574, 0.2832589, 0.4238378", \
                            "0.1660349, 0.1729125, 0.1852978, 0.2072005, 0.2461562, 0.3185601, 0.4599104", \
                            "0.2036653, 0.2120134, 0.2266453, 0.2511647, 0.2925322, 0.3663675, 0.5078704");
                }
                rise_transition ("qc12t_del_7x7") {
                    index_1 ("0.0025, 0.025, 0.05, 0.12, 0.27, 0.6, 1.4");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.06718371, 0.08109504, 0.109146, 0.165728, 0.2794721, 0.507481, 0.9636709", \
                            "0.06701466, 0.08088063, 0.1088747, 0.1653596, 0.27902, 0.5070101, 0.963012", \
                            "0.06715741, 0.08096669, 0.1088484, 0.1652078, 0.2787372, 0.5066291, 0.9626436", \
                            "0.06820433, 0.08187086, 0.1094815, 0.1654683, 0.2785933, 0.5061332, 0.9619469", \
                            "0.07086444, 0.08417932, 0.11132, 0.1666519, 0.2791217, 0.5060404, 0.9614272", \
                            "0.076557, 0.08931705, 0.1155462, 0.1696981, 0.2807907, 0.5066403, 0.9615057", \
                            "0.09150946, 0.1034104, 0.127863, 0.1790711, 0.2867117, 0.5097346, 0.9627484");
                }
                fall_transition ("qc12t_del_7x7") {
                    index_1 ("0.0025, 0.025, 0.05, 0.12, 0.27, 0.6, 1.4");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.04900118, 0.05760214, 0.07428304, 0.106926, 0.1717156, 0.3026472, 0.5673654", \
                            "0.04890652, 0.05747342, 0.07411922, 0.10674, 0.1715273, 0.3023522, 0.5671252", \
                            "0.04902761, 0.05755755, 0.07420501, 0.1067727, 0.1714999, 0.3023022, 0.5669488", \
                            "0.05016638, 0.05869543, 0.07527463, 0.1077109, 0.1721839, 0.3025847, 0.5671056", \
                            "0.05290864, 0.06149282, 0.07810366, 0.1104565, 0.1746985, 0.3045437, 0.5680165", \
                            "0.0601467, 0.06859421, 0.08484603, 0.1164568, 0.1795154, 0.3082404, 0.5704246", \
                            "0.07907153, 0.08781867, 0.1040345, 0.1345316, 0.194614, 0.318409, 0.5762053");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                /* measured with side inputs A (rise), !A (fall) */
                cell_rise ("qc12t_del_7x7") {
                    index_1 ("0.0025, 0.025, 0.05, 0.12, 0.27, 0.6, 1.4");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.06789078, 0.07466304, 0.08778326, 0.1135205, 0.1647714, 0.2674165, 0.4730205", \
                            "0.07430889, 0.08114918, 0.0943887, 0.1202547, 0.1715433, 0.274119, 0.4795708", \
                            "0.07997159, 0.08684967, 0.1001954, 0.1262231, 0.1776473, 0.2802674, 0.4856482", \
                            "0.0908424, 0.09781471, 0.1112965, 0.1376014, 0.1893621, 0.2922007, 0.4976137", \
                            "0.1023095, 0.1093568, 0.1229633, 0.1493612, 0.20137, 0.30452, 0.5101032", \
                            "0.1073838, 0.1146991, 0.1285858, 0.1552129, 0.207298, 0.3104537, 0.5161494", \
                            "0.08560459, 0.09374902, 0.1085439, 0.1357679, 0.1881045, 0.2915896, 0.4972305");
                }
                cell_fall ("qc12t_del_7x7") {
                    index_1 ("0.0025, 0.025, 0.05, 0.12, 0.27, 0.6, 1.4");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.08345919, 0.08939001, 0.1002675, 0.1200778, 0.1568261, 0.2275534, 0.3677174", \
                            "0.09028456, 0.09625945, 0.1071958, 0.1270572, 0.1638254, 0.2345506, 0.3747136", \
                            "0.09718923, 0.103197, 0.1141917, 0.1341211, 0.1709401, 0.2416869, 0.381844", \
                            "0.1131153, 0.1192625, 0.1304966, 0.1507368, 0.1878412, 0.2587407, 0.3989384", \
                            "0.1364544, 0.1428219, 0.1544693, 0.1753547, 0.2132489, 0.2847862, 0.425219", \
                            "0.1685971, 0.1754706, 0.1878496, 0.2097418, 0.2486542, 0.3209413, 0.462122", \
                            "0.2067237, 0.2150757, 0.2297241, 0.2542787, 0.2956921, 0.369527, 0.5109438");
                }
                rise_transition ("qc12t_del_7x7") {
                    index_1 ("0.0025, 0.025, 0.05, 0.12, 0.27, 0.6, 1.4");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.06740754, 0.08137221, 0.1094851, 0.1661378, 0.2799245, 0.507951, 0.9641715", \
                            "0.06720157, 0.08107992, 0.1091279, 0.1656649, 0.2793681, 0.5073914, 0.9634259", \
                            "0.06731556, 0.08114483, 0.1090541, 0.165448, 0.2790158, 0.5069451, 0.9629994", \
                            "0.0681312, 0.08181475, 0.1094418, 0.1654738, 0.2786821, 0.5063016, 0.9622008", \
                            "0.07062343, 0.08386539, 0.1109429, 0.1662392, 0.2787703, 0.5058316, 0.9614184", \
                            "0.07661512, 0.08930492, 0.1154041, 0.1693209, 0.2801863, 0.5059816, 0.9610019", \
                            "0.09172583, 0.1035882, 0.1279828, 0.1790753, 0.2864821, 0.5091116, 0.9619105");
                }
                fall_transition ("qc12t_del_7x7") {
                    index_1 ("0.0025, 0.025, 0.05, 0.12, 0.27, 0.6, 1.4");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.04908372, 0.0576884, 0.07444864, 0.107069, 0.1717849, 0.3025931, 0.5671091", \
                            "0.04897391, 0.05757686, 0.07431482, 0.1069087, 0.1717156, 0.3024185, 0.567087", \
                            "0.04911968, 0.05770561, 0.07438982, 0.1069388, 0.1716975, 0.3023795, 0.5669563", \
                            "0.0502701, 0.05880008, 0.0753823, 0.1078666, 0.1723661, 0.302685, 0.5671407", \
                            "0.05296245, 0.06154008, 0.07816077, 0.1105619, 0.1747692, 0.3045678, 0.5680615", \
                            "0.06007484, 0.0685768, 0.08485511, 0.1164523, 0.1795491, 0.3082942, 0.5702454", \
                            "0.07886746, 0.08763361, 0.1039311, 0.1345169, 0.1946214, 0.3184137, 0.5761118");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("qc12t_pwr_7x7") {
                    index_1 ("0.0025, 0.025, 0.05, 0.12, 0.27, 0.6, 1.4");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.00991914, 0.009554946, 0.009662083, 0.009771388, 0.009894116, 0.01002647, 0.01019726", \
                            "0.009780433, 0.009272286, 0.00940156, 0.009540572, 0.009674977, 0.009808325, 0.00995781", \
                            "0.008895378, 0.0089918, 0.009133651, 0.009302949, 0.009456385, 0.009602203, 0.009762683", \
                            "0.008399802, 0.008458396, 0.008603153, 0.008794025, 0.00900157, 0.009188993, 0.009361277", \
                            "0.007903386, 0.007980812, 0.008114956, 0.00831522, 0.008474197, 0.008697234, 0.008902377", \
                            "0.008069568, 0.008105469, 0.008165713, 0.008245928, 0.008350415, 0.008486756, 0.00863867", \
                            "0.009020768, 0.009052212, 0.009120656, 0.009250659, 0.00943251, 0.009553949, 0.009525602");
                }
                fall_power ("qc12t_pwr_7x7") {
                    index_1 ("0.0025, 0.025, 0.05, 0.12, 0.27, 0.6, 1.4");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.02414931, 0.02396156, 0.02405752, 0.02415557, 0.02425778, 0.02435983, 0.02447389", \
                            "0.02385576, 0.02362634, 0.02373332, 0.02384214, 0.02394278, 0.02403968, 0.02413963", \
                            "0.02330202, 0.023386, 0.02349867, 0.02361866, 0.02372102, 0.02381611, 0.023916", \
                            "0.0229435, 0.02301768, 0.02313604, 0.02326973, 0.02339327, 0.02349429, 0.02358653", \
                            "0.02278739, 0.02285758, 0.02296915, 0.02311535, 0.02325125, 0.02336996, 0.02346285", \
                            "0.02332542, 0.02335488, 0.0234086, 0.02349498, 0.02361917, 0.02375177, 0.02385558", \
                            "0.02558768, 0.02558767, 0.0256076, 0.02565066, 0.02569808, 0.02570034, 0.02570082");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("qc12t_pwr_7x7") {
                    index_1 ("0.0025, 0.025, 0.05, 0.12, 0.27, 0.6, 1.4");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.009845235, 0.009450804, 0.009510077, 0.009545886, 0.00958634, 0.009649594, 0.009773758", \
                            "0.009660807, 0.009128553, 0.009222281, 0.009299926, 0.009355597, 0.009414965, 0.009510281", \
                            "0.008718821, 0.008802779, 0.008919457, 0.009042718, 0.009128864, 0.009203219, 0.009306555", \
                            "0.008138754, 0.008190106, 0.008322845, 0.008490122, 0.008655348, 0.008784268, 0.008898898", \
                            "0.007557639, 0.007636836, 0.00777164, 0.007965878, 0.008101292, 0.008286105, 0.008440916", \
                            "0.007641321, 0.007678486, 0.007739488, 0.007819289, 0.007928619, 0.008057205, 0.008176077", \
                            "0.008524474, 0.008557656, 0.008628558, 0.008760914, 0.008942841, 0.00905955, 0.00903554");
                }
                fall_power ("qc12t_pwr_7x7") {
                    index_1 ("0.0025, 0.025, 0.05, 0.12, 0.27, 0.6, 1.4");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.02514428, 0.02494849, 0.02499771, 0.02502898, 0.02505927, 0.02510264, 0.02517696", \
                            "0.02487502, 0.02467111, 0.02473365, 0.02477382, 0.02479472, 0.02482246, 0.02487415", \
                            "0.02440226, 0.02446618, 0.02453952, 0.02459459, 0.02461688, 0.02463668, 0.02468043", \
                            "0.02406974, 0.0241344, 0.02422641, 0.02431282, 0.02436604, 0.02438822, 0.02441246", \
                            "0.02391931, 0.02398221, 0.02407857, 0.02419562, 0.02428946, 0.02434224, 0.024364", \
                            "0.02439712, 0.02442712, 0.02448163, 0.02456561, 0.02467265, 0.02476672, 0.02481521", \
                            "0.0265928, 0.026592, 0.02661036, 0.02664949, 0.02668698, 0.02667281, 0.02663801");
                }
            }
        }
    }

    cell ("qc12t__inv_1") {
        /* from python -m quorumcells.char.characterise inv_1 --corner tt_025C_1v80; commit 003285b8a3f8+uncommitted changes */
        area : 5.6304;
        cell_leakage_power : 252.9518;
        leakage_power () {
            when : "!A&Y";
            value : 1.494567;
        }
        leakage_power () {
            when : "A&!Y";
            value : 504.4089;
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
            capacitance : 0.00205965;
            rise_capacitance : 0.002184017;
            fall_capacitance : 0.001935283;
            rise_capacitance_range (0.002184017, 0.002184017);
            fall_capacitance_range (0.001935283, 0.001935283);
            max_transition : 1.4;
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
                    index_1 ("0.0025, 0.025, 0.05, 0.12, 0.27, 0.6, 1.4");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.01801807, 0.02369911, 0.0348499, 0.05695628, 0.1010444, 0.1891241, 0.3652299", \
                            "0.02421679, 0.03017209, 0.041604, 0.0639358, 0.1081942, 0.1963931, 0.3725311", \
                            "0.03030465, 0.03711354, 0.04924877, 0.07194591, 0.1162673, 0.2045117, 0.3807554", \
                            "0.04205113, 0.05113106, 0.06681336, 0.09287792, 0.1389293, 0.2275073, 0.4037501", \
                            "0.05892827, 0.07155201, 0.09250293, 0.1266461, 0.1821369, 0.2760506, 0.4533864", \
                            "0.08529191, 0.102389, 0.1311982, 0.1777723, 0.250547, 0.3671916, 0.5594493", \
                            "0.1349936, 0.1578753, 0.1970135, 0.2614666, 0.363556, 0.5204181, 0.7684325");
                }
                cell_fall ("qc12t_del_7x7") {
                    index_1 ("0.0025, 0.025, 0.05, 0.12, 0.27, 0.6, 1.4");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.01601649, 0.02048413, 0.02931218, 0.04686487, 0.0819022, 0.1519282, 0.2919434", \
                            "0.02166943, 0.02657143, 0.03578062, 0.05356223, 0.08873496, 0.1588388, 0.2988946", \
                            "0.02640331, 0.03223776, 0.0424464, 0.06093419, 0.09636921, 0.1665361, 0.3066493", \
                            "0.03305914, 0.04175287, 0.05583361, 0.07849005, 0.116887, 0.1881603, 0.3283243", \
                            "0.03754095, 0.04963849, 0.07013308, 0.1024467, 0.1516461, 0.2310777, 0.3747368", \
                            "0.03772535, 0.05411846, 0.08137054, 0.1264534, 0.1971076, 0.3022728, 0.4667153", \
                            "0.02107802, 0.04444686, 0.0832791, 0.1451019, 0.2428721, 0.3969113, 0.6244814");
                }
                rise_transition ("qc12t_del_7x7") {
                    index_1 ("0.0025, 0.025, 0.05, 0.12, 0.27, 0.6, 1.4");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.02874032, 0.04083045, 0.06502199, 0.1133984, 0.2101756, 0.4037516, 0.7908803", \
                            "0.0310157, 0.04243901, 0.06591176, 0.1137494, 0.2102653, 0.4037535, 0.7907459", \
                            "0.03674176, 0.04759052, 0.07007057, 0.1162939, 0.2113134, 0.4039723, 0.790892", \
                            "0.05170426, 0.06385274, 0.08607702, 0.1300711, 0.220904, 0.4084877, 0.7919534", \
                            "0.0750047, 0.09026296, 0.1176727, 0.1648156, 0.2530107, 0.4327965, 0.8048456", \
                            "0.1137721, 0.1346036, 0.1698043, 0.2285557, 0.3281338, 0.5061824, 0.8630608", \
                            "0.1903557, 0.2179316, 0.2656045, 0.3448531, 0.471194, 0.6817789, 1.045021");
                }
                fall_transition ("qc12t_del_7x7") {
                    index_1 ("0.0025, 0.025, 0.05, 0.12, 0.27, 0.6, 1.4");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.01883962, 0.02717995, 0.04386865, 0.07723589, 0.1439604, 0.2774887, 0.5446356", \
                            "0.02082205, 0.02875941, 0.044895, 0.07775609, 0.1441805, 0.2775403, 0.5448269", \
                            "0.02598703, 0.03369583, 0.04908732, 0.08071285, 0.1456541, 0.2780787, 0.5446505", \
                            "0.03912954, 0.04861438, 0.06510117, 0.09562669, 0.1568933, 0.2844117, 0.5470979", \
                            "0.0591544, 0.07237803, 0.09419045, 0.1300597, 0.1923943, 0.3131237, 0.564324", \
                            "0.09422757, 0.1110664, 0.1405595, 0.1891753, 0.2655902, 0.3933751, 0.63348", \
                            "0.1694624, 0.1915486, 0.2285609, 0.2922242, 0.3979332, 0.5621991, 0.8282992");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("qc12t_pwr_7x7") {
                    index_1 ("0.0025, 0.025, 0.05, 0.12, 0.27, 0.6, 1.4");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.006817995, 0.00685225, 0.006876607, 0.006891528, 0.006899351, 0.006903337, 0.00690562", \
                            "0.006415714, 0.006515223, 0.006632221, 0.006737206, 0.006811859, 0.006857244, 0.006882354", \
                            "0.006323475, 0.00639528, 0.006503485, 0.006628489, 0.006737358, 0.006812987, 0.006858105", \
                            "0.006409313, 0.006413319, 0.006444221, 0.006518075, 0.006625092, 0.006729942, 0.00680692", \
                            "0.006960212, 0.006875048, 0.006775358, 0.006693471, 0.006666324, 0.006703048, 0.006768418", \
                            "0.008553584, 0.008345121, 0.008055683, 0.007705233, 0.007354525, 0.007086139, 0.006943324", \
                            "0.01298257, 0.01256694, 0.0119595, 0.01115909, 0.01019577, 0.009177279, 0.00828602");
                }
                fall_power ("qc12t_pwr_7x7") {
                    index_1 ("0.0025, 0.025, 0.05, 0.12, 0.27, 0.6, 1.4");
                    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("-0.0006712924, -0.0006496442, -0.0006341833, -0.0006249865, -0.0006197131, -0.0006169094, -0.0006157102", \
                            "-0.001057994, -0.0009521912, -0.0008393692, -0.0007471264, -0.0006869887, -0.0006527534, -0.0006345265", \
                            "-0.001241505, -0.001129934, -0.000989507, -0.0008534541, -0.0007513691, -0.0006882649, -0.0006532931", \
                            "-0.001380354, -0.001310934, -0.001191799, -0.001034686, -0.000882036, -0.000768304, -0.0006975493", \
                            "-0.001117808, -0.001177035, -0.001189122, -0.001125068, -0.0009997767, -0.0008636457, -0.0007583167", \
                            "0.0002963375, -2.518437e-05, -0.0004028742, -0.0007001888, -0.0008282852, -0.0008248041, -0.0007634435", \
                            "0.004902147, 0.004207476, 0.003189874, 0.001941007, 0.0007989972, 8.977507e-05, -0.0002711295");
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
