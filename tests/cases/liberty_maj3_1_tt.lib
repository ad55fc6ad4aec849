/* ils_hd__tt_025C_1v80: ilsynth cells characterised with ngspice
   (kit models libs.tech/combined/sky130.lib.spice tt, 25 C, 1.80 V; netlists tt_025C_1v80.net).
   Written by scripts/liberty/characterise.tcl; do not edit. */
library ("ils_hd__tt_025C_1v80") {
    technology(cmos);
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1, "pf");
    default_cell_leakage_power : 0.0;
    default_fanout_load : 1.0;
    default_inout_pin_cap : 0.0;
    default_input_pin_cap : 0.0;
    default_output_pin_cap : 0.0;
    default_max_transition : 1.5;
    in_place_swap_mode : "match_footprint";
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;
    nom_process : 1.0;
    nom_temperature : 25;
    nom_voltage : 1.8;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        process : 1.0;
        temperature : 25;
        voltage : 1.8;
        tree_type : "balanced_tree";
    }
    voltage_map ("VGND", 0.0);
    voltage_map ("VNB", 0.0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VPWR", 1.8);
    lu_table_template ("ils_delay_7x7") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("ils_power_7x7") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }

    cell ("ils_hd__maj3_1") {
        area : 12.512;
        cell_footprint : "ils_maj3";
        cell_leakage_power : 0.00612491;
        leakage_power () {
            value : 0.00273596;
            when : "!A&!B&!C";
        }
        leakage_power () {
            value : 0.00282037;
            when : "!A&!B&C";
        }
        leakage_power () {
            value : 0.00282869;
            when : "!A&B&!C";
        }
        leakage_power () {
            value : 0.0123715;
            when : "!A&B&C";
        }
        leakage_power () {
            value : 0.00283463;
            when : "A&!B&!C";
        }
        leakage_power () {
            value : 0.0084714;
            when : "A&!B&C";
        }
        leakage_power () {
            value : 0.00457145;
            when : "A&B&!C";
        }
        leakage_power () {
            value : 0.0123653;
            when : "A&B&C";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.00306018;
            rise_capacitance : 0.0030718;
            fall_capacitance : 0.00304856;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.00390584;
            rise_capacitance : 0.00392119;
            fall_capacitance : 0.00389049;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.00328131;
            rise_capacitance : 0.00329093;
            fall_capacitance : 0.00327168;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(A&B)|(A&C)|(B&C)";
            max_capacitance : 0.118239;
            max_transition : 1.5;
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "A";
                rise_power ("ils_power_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00130167, 0.00338867, 0.00882184, 0.0229662, 0.0597886, 0.15565");
                    values("0.00677439, 0.0081355, 0.0116515, 0.0206837, 0.0438371, 0.103638, 0.258826", \
                        "0.00670364, 0.00805199, 0.0115803, 0.0206165, 0.0437334, 0.103544, 0.258755", \
                        "0.00654997, 0.00791553, 0.0114316, 0.0204531, 0.043602, 0.103406, 0.258602", \
                        "0.00643479, 0.00779239, 0.0112942, 0.0203015, 0.043451, 0.103274, 0.258495", \
                        "0.00633101, 0.00766997, 0.0111409, 0.0201167, 0.0432608, 0.103121, 0.258385", \
                        "0.00630253, 0.00762424, 0.0110571, 0.0199844, 0.0431102, 0.102987, 0.258332", \
                        "0.00660798, 0.00790009, 0.0112809, 0.0201427, 0.043202, 0.103071, 0.258519");
                }
                fall_power ("ils_power_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00130167, 0.00338867, 0.00882184, 0.0229662, 0.0597886, 0.15565");
                    values("0.0206483, 0.019355, 0.0159971, 0.00733465, -0.0153374, -0.0748102, -0.229969", \
                        "0.0205901, 0.019329, 0.0159679, 0.00729694, -0.0153726, -0.0748237, -0.229991", \
                        "0.0206313, 0.0193246, 0.0159719, 0.00730339, -0.0153747, -0.0748365, -0.229981", \
                        "0.020594, 0.0192868, 0.0159523, 0.00728665, -0.0153955, -0.0748542, -0.229997", \
                        "0.0205503, 0.0192434, 0.0159001, 0.00723029, -0.0154532, -0.0748992, -0.230021", \
                        "0.0205779, 0.0192566, 0.0158943, 0.00719266, -0.0155063, -0.0749488, -0.230044", \
                        "0.0208792, 0.0195374, 0.0161277, 0.00735639, -0.0153873, -0.0748456, -0.229943");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("ils_power_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00130167, 0.00338867, 0.00882184, 0.0229662, 0.0597886, 0.15565");
                    values("0.0066053, 0.00794636, 0.0114062, 0.0202777, 0.0431752, 0.102772, 0.257852", \
                        "0.00653689, 0.0078844, 0.0113466, 0.0202193, 0.043138, 0.102753, 0.257845", \
                        "0.00642729, 0.00776894, 0.011225, 0.0201032, 0.0430337, 0.102655, 0.257745", \
                        "0.0062839, 0.00761905, 0.0110666, 0.0199513, 0.0429121, 0.102557, 0.25766", \
                        "0.00612585, 0.007453, 0.0108915, 0.0197779, 0.0427654, 0.102441, 0.257581", \
                        "0.00607823, 0.00738684, 0.0107981, 0.019664, 0.0426582, 0.102368, 0.257562", \
                        "0.00640112, 0.00768351, 0.0110528, 0.0198707, 0.0428262, 0.102552, 0.25783");
                }
                fall_power ("ils_power_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00130167, 0.00338867, 0.00882184, 0.0229662, 0.0597886, 0.15565");
                    values("0.0201881, 0.0188856, 0.0156073, 0.00690263, -0.0157904, -0.0752827, -0.23046", \
                        "0.0201457, 0.0188218, 0.0154827, 0.00683357, -0.0158772, -0.0753835, -0.230561", \
                        "0.0199714, 0.0186918, 0.0153387, 0.00666628, -0.0160252, -0.0755135, -0.230695", \
                        "0.0197684, 0.0184786, 0.0151266, 0.0064508, -0.0162293, -0.075741, -0.230909", \
                        "0.0195568, 0.0182581, 0.0149184, 0.00627577, -0.016471, -0.0759524, -0.231089", \
                        "0.0195634, 0.0182468, 0.0148838, 0.00619212, -0.0165423, -0.0759943, -0.231103", \
                        "0.0202301, 0.0188308, 0.015351, 0.00654804, -0.0162371, -0.0757091, -0.230822");
                }
            }
            internal_power () {
                related_pin : "C";
                rise_power ("ils_power_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00130167, 0.00338867, 0.00882184, 0.0229662, 0.0597886, 0.15565");
                    values("0.0075461, 0.00889054, 0.0123596, 0.0212626, 0.0442103, 0.103846, 0.258945", \
                        "0.0075455, 0.00889204, 0.0123582, 0.0212708, 0.044234, 0.103876, 0.258983", \
                        "0.00747774, 0.0088235, 0.0122878, 0.0211968, 0.0441773, 0.10382, 0.258921", \
                        "0.00730904, 0.00864393, 0.0120946, 0.0209951, 0.0439912, 0.103665, 0.258775", \
                        "0.00706892, 0.0083887, 0.0118177, 0.0206998, 0.0437097, 0.103421, 0.258567", \
                        "0.00694012, 0.0082474, 0.0116439, 0.020503, 0.0434936, 0.103226, 0.25844", \
                        "0.00733879, 0.00860787, 0.0119452, 0.0207423, 0.0436902, 0.103418, 0.258699");
                }
                fall_power ("ils_power_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00130167, 0.00338867, 0.00882184, 0.0229662, 0.0597886, 0.15565");
                    values("0.0180766, 0.0168012, 0.0134667, 0.004879, -0.0178256, -0.0773007, -0.232481", \
                        "0.0179271, 0.0166575, 0.0133302, 0.00469273, -0.0179783, -0.0774507, -0.232618", \
                        "0.0176835, 0.0163901, 0.013065, 0.0044458, -0.0182112, -0.0776878, -0.232868", \
                        "0.0174312, 0.0161425, 0.0128219, 0.004186, -0.0184799, -0.0779525, -0.233116", \
                        "0.0172736, 0.0159795, 0.0126497, 0.00399838, -0.0186694, -0.0781317, -0.233263", \
                        "0.0173677, 0.0160551, 0.0127141, 0.00400763, -0.0186857, -0.0781215, -0.233215", \
                        "0.0180194, 0.0167136, 0.0132278, 0.00450796, -0.0182999, -0.0777623, -0.232857");
                }
            }
            timing () {
                /* arc A->X; non-inverting, side inputs B=0 C=1 (first of 2 sensitising states) */
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("ils_delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00130167, 0.00338867, 0.00882184, 0.0229662, 0.0597886, 0.15565");
                    values("0.120584, 0.131031, 0.154177, 0.206228, 0.331287, 0.651279, 1.48256", \
                        "0.123423, 0.13381, 0.156908, 0.208937, 0.333945, 0.653794, 1.48522", \
                        "0.132717, 0.143075, 0.16622, 0.218169, 0.343212, 0.663353, 1.49503", \
                        "0.153027, 0.163339, 0.186348, 0.238228, 0.363335, 0.683262, 1.51554", \
                        "0.192589, 0.20325, 0.226897, 0.278972, 0.404186, 0.724446, 1.55626", \
                        "0.25033, 0.262133, 0.287486, 0.341261, 0.4671, 0.787709, 1.62024", \
                        "0.308959, 0.323753, 0.353686, 0.411998, 0.539327, 0.859939, 1.6922");
                }
                rise_transition ("ils_delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00130167, 0.00338867, 0.00882184, 0.0229662, 0.0597886, 0.15565");
                    values("0.0388237, 0.0484038, 0.0726135, 0.135843, 0.307985, 0.763213, 1.96047", \
                        "0.038465, 0.0483245, 0.0726135, 0.135626, 0.308146, 0.764957, 1.95825", \
                        "0.0384605, 0.0483016, 0.0725769, 0.135775, 0.3086, 0.765448, 1.9579", \
                        "0.0385822, 0.0482278, 0.0726872, 0.136034, 0.307348, 0.763736, 1.96295", \
                        "0.0407653, 0.050301, 0.0741422, 0.136763, 0.306569, 0.765095, 1.95781", \
                        "0.0471989, 0.0565429, 0.0798748, 0.14084, 0.309485, 0.762209, 1.96132", \
                        "0.0617271, 0.0713637, 0.093856, 0.150293, 0.313784, 0.769638, 1.95781");
                }
                cell_fall ("ils_delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00130167, 0.00338867, 0.00882184, 0.0229662, 0.0597886, 0.15565");
                    values("0.33018, 0.34208, 0.365629, 0.409098, 0.48761, 0.642639, 0.998019", \
                        "0.335499, 0.347238, 0.370946, 0.414344, 0.492818, 0.648077, 1.00319", \
                        "0.347516, 0.359412, 0.383053, 0.426404, 0.504955, 0.660116, 1.01534", \
                        "0.373269, 0.385037, 0.408799, 0.452057, 0.530657, 0.685966, 1.04119", \
                        "0.431806, 0.443683, 0.467419, 0.510564, 0.589149, 0.744268, 1.0998", \
                        "0.565923, 0.577741, 0.601673, 0.645015, 0.723871, 0.878956, 1.23445", \
                        "0.823487, 0.837217, 0.864482, 0.913, 0.997628, 1.15794, 1.51531");
                }
                fall_transition ("ils_delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00130167, 0.00338867, 0.00882184, 0.0229662, 0.0597886, 0.15565");
                    values("0.0526974, 0.0592933, 0.0734147, 0.103146, 0.169229, 0.334099, 0.782575", \
                        "0.0525971, 0.0593107, 0.0735684, 0.102996, 0.169256, 0.334489, 0.783487", \
                        "0.0527223, 0.0592475, 0.0735622, 0.103013, 0.169241, 0.33441, 0.782673", \
                        "0.052604, 0.0592319, 0.0733397, 0.103034, 0.16932, 0.334056, 0.78333", \
                        "0.0526512, 0.0593775, 0.0733474, 0.102942, 0.169297, 0.334116, 0.783456", \
                        "0.0536784, 0.0602765, 0.0740666, 0.103481, 0.169516, 0.334129, 0.783495", \
                        "0.0650607, 0.0721893, 0.0865593, 0.115983, 0.18147, 0.341118, 0.7858");
                }
            }
            timing () {
                /* arc B->X; non-inverting, side inputs A=0 C=1 (first of 2 sensitising states) */
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("ils_delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00130167, 0.00338867, 0.00882184, 0.0229662, 0.0597886, 0.15565");
                    values("0.115767, 0.126678, 0.150735, 0.20347, 0.328139, 0.646855, 1.47793", \
                        "0.116842, 0.127682, 0.151689, 0.204395, 0.329167, 0.648355, 1.47849", \
                        "0.126159, 0.137022, 0.160956, 0.213673, 0.338507, 0.657261, 1.48886", \
                        "0.146208, 0.157065, 0.180965, 0.233705, 0.35871, 0.67808, 1.50915", \
                        "0.181872, 0.193269, 0.218297, 0.272225, 0.397904, 0.7171, 1.54911", \
                        "0.232774, 0.245028, 0.271545, 0.327612, 0.455477, 0.77634, 1.60773", \
                        "0.281136, 0.296358, 0.327081, 0.387608, 0.518035, 0.839448, 1.6721");
                }
                rise_transition ("ils_delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00130167, 0.00338867, 0.00882184, 0.0229662, 0.0597886, 0.15565");
                    values("0.0411172, 0.0510277, 0.0756769, 0.138813, 0.309057, 0.763289, 1.95762", \
                        "0.0407804, 0.0507464, 0.0754378, 0.138708, 0.309214, 0.766033, 1.95935", \
                        "0.0407331, 0.0507145, 0.0754716, 0.139078, 0.308548, 0.76361, 1.95788", \
                        "0.0408506, 0.0509487, 0.0754596, 0.138537, 0.307784, 0.766159, 1.96174", \
                        "0.043376, 0.0537816, 0.0785317, 0.140751, 0.308669, 0.76386, 1.95848", \
                        "0.0490575, 0.0589354, 0.083586, 0.145988, 0.313807, 0.763522, 1.96099", \
                        "0.064728, 0.0743561, 0.0967963, 0.155407, 0.316775, 0.772149, 1.95956");
                }
                cell_fall ("ils_delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00130167, 0.00338867, 0.00882184, 0.0229662, 0.0597886, 0.15565");
                    values("0.337353, 0.349224, 0.372978, 0.416285, 0.494815, 0.649825, 1.00525", \
                        "0.340749, 0.35252, 0.376358, 0.419707, 0.498275, 0.653408, 1.00861", \
                        "0.348999, 0.360815, 0.384484, 0.42803, 0.506547, 0.66157, 1.01676", \
                        "0.37254, 0.384317, 0.408071, 0.451426, 0.529966, 0.685001, 1.04046", \
                        "0.436125, 0.447907, 0.471577, 0.514716, 0.593418, 0.748559, 1.10368", \
                        "0.593957, 0.605859, 0.629395, 0.672671, 0.751061, 0.906151, 1.26167", \
                        "0.900071, 0.914719, 0.943806, 0.993831, 1.07836, 1.23863, 1.59571");
                }
                fall_transition ("ils_delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00130167, 0.00338867, 0.00882184, 0.0229662, 0.0597886, 0.15565");
                    values("0.0528265, 0.059248, 0.0735604, 0.103005, 0.169319, 0.334115, 0.782461", \
                        "0.0527473, 0.0593443, 0.0734777, 0.102979, 0.169173, 0.334106, 0.783503", \
                        "0.0526361, 0.0592815, 0.0735221, 0.10296, 0.169268, 0.334355, 0.783648", \
                        "0.0527106, 0.0593487, 0.0734481, 0.103058, 0.169336, 0.334648, 0.782197", \
                        "0.0527486, 0.0593028, 0.0734488, 0.103174, 0.169423, 0.334457, 0.783499", \
                        "0.0530768, 0.0596711, 0.0741937, 0.103238, 0.169225, 0.334364, 0.783916", \
                        "0.0715831, 0.0786352, 0.0926843, 0.120072, 0.182986, 0.341803, 0.786394");
                }
            }
            timing () {
                /* arc C->X; non-inverting, side inputs A=0 B=1 (first of 2 sensitising states) */
                related_pin : "C";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("ils_delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00130167, 0.00338867, 0.00882184, 0.0229662, 0.0597886, 0.15565");
                    values("0.113507, 0.124486, 0.148582, 0.201478, 0.326456, 0.645372, 1.47682", \
                        "0.115397, 0.126233, 0.150395, 0.203265, 0.32824, 0.647214, 1.47904", \
                        "0.126336, 0.137136, 0.161257, 0.214062, 0.339117, 0.658134, 1.48885", \
                        "0.151101, 0.161942, 0.185821, 0.238678, 0.363781, 0.68298, 1.51414", \
                        "0.194164, 0.205701, 0.23096, 0.284938, 0.410401, 0.729826, 1.56164", \
                        "0.24835, 0.261084, 0.288037, 0.344364, 0.472377, 0.79339, 1.62387", \
                        "0.295771, 0.311904, 0.343765, 0.405408, 0.535874, 0.857378, 1.69062");
                }
                rise_transition ("ils_delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00130167, 0.00338867, 0.00882184, 0.0229662, 0.0597886, 0.15565");
                    values("0.0410914, 0.0512051, 0.0756875, 0.13851, 0.307588, 0.763574, 1.9641", \
                        "0.0408799, 0.050774, 0.0756099, 0.13889, 0.308144, 0.763536, 1.9582", \
                        "0.0408397, 0.0506927, 0.0757171, 0.138744, 0.308127, 0.7632, 1.96118", \
                        "0.040788, 0.0506707, 0.0755007, 0.138366, 0.308772, 0.764093, 1.96354", \
                        "0.0446009, 0.054903, 0.0789788, 0.141168, 0.309646, 0.764096, 1.95819", \
                        "0.0522835, 0.0618165, 0.0856655, 0.147014, 0.314418, 0.765868, 1.95782", \
                        "0.0699261, 0.0795314, 0.101575, 0.157985, 0.31746, 0.773471, 1.96501");
                }
                cell_fall ("ils_delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00130167, 0.00338867, 0.00882184, 0.0229662, 0.0597886, 0.15565");
                    values("0.287679, 0.299559, 0.323674, 0.369563, 0.453201, 0.614736, 0.973837", \
                        "0.290404, 0.302314, 0.326414, 0.372294, 0.456147, 0.617541, 0.976823", \
                        "0.29819, 0.309987, 0.33411, 0.380067, 0.463699, 0.62514, 0.984093", \
                        "0.322442, 0.334205, 0.358277, 0.403971, 0.487822, 0.649268, 1.00813", \
                        "0.387973, 0.399618, 0.423721, 0.469454, 0.552776, 0.714468, 1.0736", \
                        "0.54768, 0.559227, 0.583207, 0.629018, 0.712304, 0.873202, 1.23269", \
                        "0.834718, 0.84936, 0.87782, 0.928678, 1.01899, 1.18869, 1.55193");
                }
                fall_transition ("ils_delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00130167, 0.00338867, 0.00882184, 0.0229662, 0.0597886, 0.15565");
                    values("0.0507118, 0.0584002, 0.0743967, 0.108046, 0.178457, 0.343441, 0.786568", \
                        "0.0507916, 0.0583515, 0.0744893, 0.107946, 0.178, 0.344067, 0.785499", \
                        "0.0507773, 0.0583632, 0.0743733, 0.107605, 0.177716, 0.343557, 0.786607", \
                        "0.0508704, 0.0583656, 0.0746055, 0.107797, 0.177479, 0.34381, 0.786972", \
                        "0.0507206, 0.0580395, 0.0741548, 0.107571, 0.178331, 0.343903, 0.787697", \
                        "0.0523537, 0.0595368, 0.0751127, 0.107968, 0.178129, 0.343733, 0.786949", \
                        "0.0704999, 0.0779388, 0.0932373, 0.123637, 0.192825, 0.357057, 0.792672");
                }
            }
        }
    }

}
