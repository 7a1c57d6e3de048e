/* Written by flatch char (make lib); from the netlists of signoff extract, in ngspice at corner ss. */
library (flatch_ss) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (flatch_ss) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : flatch_ss;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.07, 0.15, 0.35");
    index_2 ("0.001, 0.003, 0.008, 0.018, 0.04");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.07, 0.15, 0.35");
    index_2 ("0.001, 0.003, 0.008, 0.018, 0.04");
  }
  lu_table_template (ramp) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("0.01, 0.03, 0.07, 0.15, 0.35");
    index_2 ("0, 0.2, 0.5, 0.8, 1");
  }
  normalized_driver_waveform (ramp) {
    index_1 ("0.01, 0.03, 0.07, 0.15, 0.35");
    index_2 ("0, 0.2, 0.5, 0.8, 1");
    values ( \
      "0, 0.003333333, 0.008333333, 0.01333333, 0.01666667", \
      "0, 0.01, 0.025, 0.04, 0.05", \
      "0, 0.02333333, 0.05833333, 0.09333333, 0.1166667", \
      "0, 0.05, 0.125, 0.2, 0.25", \
      "0, 0.1166667, 0.2916667, 0.4666667, 0.5833333" \
    );
  }
  cell (fl_inv_1) {
    area : 4.8384;
    cell_leakage_power : 474.9956;
    leakage_power () {
      when : "!A";
      value : 131.9155;
    }
    leakage_power () {
      when : "A";
      value : 474.9956;
    }
    pin (A) {
      direction : input;
      capacitance : 0.004015935;
      rise_capacitance : 0.004015935;
      fall_capacitance : 0.004014324;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ( \
            "0.02619038, 0.03557041, 0.05777646, 0.1012449, 0.1963048", \
            "0.03431772, 0.04368409, 0.06618006, 0.1099638, 0.2052471", \
            "0.05091154, 0.06134983, 0.08368999, 0.1276448, 0.2231889", \
            "0.0723543, 0.08959518, 0.1194293, 0.1636593, 0.2593166", \
            "0.1035704, 0.1327042, 0.1835572, 0.2502554, 0.3505253" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.01957117, 0.03191522, 0.06279651, 0.1245514, 0.2604388", \
            "0.0195628, 0.03191719, 0.06279609, 0.1245516, 0.2604393", \
            "0.02717003, 0.03574065, 0.06303521, 0.1245526, 0.2604386", \
            "0.04593206, 0.05559479, 0.0753685, 0.1270423, 0.2604394", \
            "0.08084695, 0.0970907, 0.1250985, 0.1647892, 0.2713988" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.02381947, 0.03174764, 0.05054698, 0.08743199, 0.1681746", \
            "0.03221928, 0.04023598, 0.05934378, 0.09649131, 0.1774027", \
            "0.04870082, 0.05840039, 0.07744419, 0.1147792, 0.1959022", \
            "0.07062875, 0.08635401, 0.1135419, 0.1518934, 0.2330995", \
            "0.1047088, 0.1314143, 0.1778992, 0.238724, 0.3270047" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.01556517, 0.02540425, 0.05001466, 0.09924413, 0.207546", \
            "0.01556589, 0.02540551, 0.05001354, 0.09924347, 0.2075465", \
            "0.0235826, 0.02973108, 0.05061275, 0.09924363, 0.2075465", \
            "0.04081417, 0.04879206, 0.06387745, 0.1028287, 0.2075461", \
            "0.07444614, 0.08826347, 0.1115934, 0.1429463, 0.2216613" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          values ( \
            "0.004328285, 0.004429546, 0.00451195, 0.004553962, 0.00457621", \
            "0.004149994, 0.004259236, 0.004392822, 0.004484514, 0.00454089", \
            "0.004055237, 0.004128278, 0.004254681, 0.004380177, 0.004478673", \
            "0.004053416, 0.004082198, 0.004155303, 0.004265463, 0.004389987", \
            "0.004225027, 0.004196613, 0.004181071, 0.004207639, 0.004289827" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "-8.029754e-4, -7.097801e-4, -6.389256e-4, -6.045945e-4, -5.870089e-4", \
            "-9.902221e-4, -8.735162e-4, -0.000744292, -6.633633e-4, -6.166241e-4", \
            "-0.001105994, -0.001018324, -8.779972e-4, -7.549819e-4, -6.678724e-4", \
            "-0.001119999, -0.001082556, -9.908314e-4, -8.668344e-4, -0.000745491", \
            "-9.419692e-4, -9.684141e-4, -9.768586e-4, -9.349859e-4, -8.387245e-4" \
          );
        }
      }
    }
  }
  cell (fl_xnor2_1) {
    area : 12.9024;
    cell_leakage_power : 1725.873;
    leakage_power () {
      when : "!A&!B";
      value : 396.994;
    }
    leakage_power () {
      when : "!A&B";
      value : 1465.141;
    }
    leakage_power () {
      when : "A&!B";
      value : 1725.873;
    }
    leakage_power () {
      when : "A&B";
      value : 1085.432;
    }
    pin (A) {
      direction : input;
      capacitance : 0.006304824;
      rise_capacitance : 0.006304824;
      fall_capacitance : 0.006299861;
    }
    pin (B) {
      direction : input;
      capacitance : 0.007340231;
      rise_capacitance : 0.007340231;
      fall_capacitance : 0.007302176;
    }
    pin (Y) {
      direction : output;
      function : "!(A^B)";
      timing () {
        related_pin : "A";
        when : "!B";
        sdf_cond : "(B == 1'b0)";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ( \
            "0.05536334, 0.07829737, 0.1404588, 0.2773393, 0.5762644", \
            "0.06358865, 0.08671628, 0.1492825, 0.286348, 0.5853997", \
            "0.07871199, 0.1020705, 0.1641618, 0.3015043, 0.6007701", \
            "0.1060031, 0.1312224, 0.1918861, 0.3295876, 0.6292146", \
            "0.1508022, 0.1857248, 0.2588081, 0.3987984, 0.6991368" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.06418761, 0.1031107, 0.2041411, 0.4048793, 0.8156681", \
            "0.06423949, 0.1031623, 0.2044643, 0.4049064, 0.8156683", \
            "0.06363755, 0.1027194, 0.203152, 0.4048199, 0.8156683", \
            "0.07219037, 0.1082965, 0.2016605, 0.4044212, 0.8156681", \
            "0.1052436, 0.1422937, 0.2228749, 0.4132957, 0.8156581" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.07181544, 0.1030059, 0.1775471, 0.3239563, 0.6433023", \
            "0.07871685, 0.1103383, 0.1852162, 0.3318449, 0.6513233", \
            "0.09376428, 0.1258843, 0.201092, 0.34801, 0.6676928", \
            "0.1266423, 0.1584441, 0.2336242, 0.3807286, 0.7006277", \
            "0.1940895, 0.2377801, 0.3175653, 0.4640331, 0.7837703" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.09464937, 0.1388669, 0.2460651, 0.4418543, 0.8651849", \
            "0.0940353, 0.1384096, 0.2458661, 0.4418538, 0.8651848", \
            "0.09324004, 0.137311, 0.2452498, 0.4418516, 0.8651848", \
            "0.1037467, 0.1426266, 0.2447348, 0.4418412, 0.8651847", \
            "0.1539321, 0.1853888, 0.2708224, 0.4460425, 0.8651848" \
          );
        }
      }
      timing () {
        related_pin : "A";
        when : "B";
        sdf_cond : "(B == 1'b1)";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ( \
            "0.0915404, 0.1074651, 0.1466839, 0.2252783, 0.3989389", \
            "0.1002941, 0.1163764, 0.1557528, 0.2343845, 0.408024", \
            "0.1176919, 0.1340277, 0.1738228, 0.2527133, 0.4264261", \
            "0.1499717, 0.1665192, 0.2067958, 0.2861492, 0.460103", \
            "0.2078208, 0.2246282, 0.2651216, 0.344796, 0.5190168" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.05188713, 0.0736735, 0.128256, 0.2374002, 0.4774135", \
            "0.05193951, 0.07374148, 0.1283514, 0.2375169, 0.4775327", \
            "0.05198716, 0.07377086, 0.1283868, 0.2375707, 0.4776057", \
            "0.05251835, 0.07395718, 0.1284169, 0.2375938, 0.4776427", \
            "0.05529634, 0.07527496, 0.1285401, 0.2373538, 0.4776753" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.1097482, 0.1299819, 0.178019, 0.2723782, 0.4794357", \
            "0.1178981, 0.1382269, 0.1864021, 0.2807948, 0.487805", \
            "0.1348216, 0.1552079, 0.2037142, 0.2984193, 0.5055652", \
            "0.1671379, 0.1875571, 0.2364858, 0.3318066, 0.5393905", \
            "0.2254201, 0.2460248, 0.2951163, 0.3908528, 0.5989249" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.05546028, 0.07995669, 0.141881, 0.2664049, 0.5406378", \
            "0.05546141, 0.07995484, 0.1418789, 0.2664049, 0.540638", \
            "0.05553232, 0.07998502, 0.1418825, 0.2664049, 0.5406376", \
            "0.05604106, 0.08022245, 0.1419267, 0.266407, 0.5406378", \
            "0.06047775, 0.08314033, 0.1432864, 0.2668375, 0.5406408" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ( \
            "0.0915404, 0.1074651, 0.1466839, 0.2773393, 0.5762644", \
            "0.1002941, 0.1163764, 0.1557528, 0.286348, 0.5853997", \
            "0.1176919, 0.1340277, 0.1738228, 0.3015043, 0.6007701", \
            "0.1499717, 0.1665192, 0.2067958, 0.3295876, 0.6292146", \
            "0.2078208, 0.2246282, 0.2651216, 0.3987984, 0.6991368" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.06418761, 0.1031107, 0.2041411, 0.4048793, 0.8156681", \
            "0.06423949, 0.1031623, 0.2044643, 0.4049064, 0.8156683", \
            "0.06363755, 0.1027194, 0.203152, 0.4048199, 0.8156683", \
            "0.07219037, 0.1082965, 0.2016605, 0.4044212, 0.8156681", \
            "0.1052436, 0.1422937, 0.2228749, 0.4132957, 0.8156581" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.1097482, 0.1299819, 0.178019, 0.3239563, 0.6433023", \
            "0.1178981, 0.1382269, 0.1864021, 0.3318449, 0.6513233", \
            "0.1348216, 0.1552079, 0.2037142, 0.34801, 0.6676928", \
            "0.1671379, 0.1875571, 0.2364858, 0.3807286, 0.7006277", \
            "0.2254201, 0.2460248, 0.3175653, 0.4640331, 0.7837703" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.09464937, 0.1388669, 0.2460651, 0.4418543, 0.8651849", \
            "0.0940353, 0.1384096, 0.2458661, 0.4418538, 0.8651848", \
            "0.09324004, 0.137311, 0.2452498, 0.4418516, 0.8651848", \
            "0.1037467, 0.1426266, 0.2447348, 0.4418412, 0.8651847", \
            "0.1539321, 0.1853888, 0.2708224, 0.4460425, 0.8651848" \
          );
        }
      }
      timing () {
        related_pin : "B";
        when : "!A";
        sdf_cond : "(A == 1'b0)";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ( \
            "0.08631894, 0.1144825, 0.1834475, 0.3199293, 0.6190399", \
            "0.09193104, 0.1205199, 0.1900255, 0.326893, 0.626254", \
            "0.1058002, 0.1344982, 0.2044177, 0.3417644, 0.6415295", \
            "0.1364657, 0.1647107, 0.2344746, 0.3720898, 0.6722903", \
            "0.1981328, 0.2370317, 0.3127821, 0.4496744, 0.7498256" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0874989, 0.1251695, 0.2185812, 0.405054, 0.8151795", \
            "0.08736573, 0.1251383, 0.2185955, 0.4050767, 0.8152154", \
            "0.08687855, 0.1249678, 0.2186228, 0.4051439, 0.8153288", \
            "0.0944072, 0.1278207, 0.218491, 0.405207, 0.8154463", \
            "0.1392267, 0.167516, 0.2392751, 0.4073444, 0.8155207" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.06256789, 0.08194019, 0.1295189, 0.2239201, 0.4311305", \
            "0.07116443, 0.09089382, 0.1388609, 0.2335043, 0.4408562", \
            "0.08641203, 0.1063867, 0.154822, 0.2498591, 0.4574775", \
            "0.1158305, 0.1365426, 0.1854241, 0.2810499, 0.4891407", \
            "0.1695248, 0.199981, 0.2605723, 0.358902, 0.5679397" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.05385587, 0.07903439, 0.1415673, 0.2662517, 0.5404464", \
            "0.05386972, 0.07905322, 0.1415777, 0.2662541, 0.5404481", \
            "0.05337218, 0.07883111, 0.1415519, 0.2662807, 0.5404781", \
            "0.05996929, 0.08229318, 0.1416508, 0.2662976, 0.540522", \
            "0.09091143, 0.1129613, 0.1625308, 0.2723862, 0.5405446" \
          );
        }
      }
      timing () {
        related_pin : "B";
        when : "A";
        sdf_cond : "(A == 1'b1)";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ( \
            "0.09094471, 0.1062994, 0.1452316, 0.2239288, 0.3978485", \
            "0.100145, 0.1155339, 0.1543735, 0.2329064, 0.4066736", \
            "0.1185111, 0.1341822, 0.1731871, 0.2516468, 0.4252494", \
            "0.1497708, 0.165781, 0.2051796, 0.2837642, 0.4572577", \
            "0.2025063, 0.2187687, 0.2584106, 0.3372904, 0.5108825" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.05203024, 0.07383137, 0.1284311, 0.2376283, 0.477705", \
            "0.05200963, 0.0738204, 0.1284287, 0.2376276, 0.4777048", \
            "0.05201031, 0.07381556, 0.1284287, 0.2376283, 0.4777051", \
            "0.05235832, 0.07395058, 0.1284442, 0.2376281, 0.4777052", \
            "0.05288184, 0.07392398, 0.1280525, 0.2373443, 0.4777532" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.1501871, 0.1778132, 0.2480276, 0.3906655, 0.7070727", \
            "0.159644, 0.1874334, 0.257652, 0.4000836, 0.7162501", \
            "0.1784138, 0.2066564, 0.2772057, 0.4194605, 0.735138", \
            "0.2103168, 0.2391571, 0.3104372, 0.4529302, 0.7682418", \
            "0.2622693, 0.2912217, 0.3638737, 0.5072034, 0.8225874" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.1128191, 0.1518092, 0.2486666, 0.4415476, 0.864726", \
            "0.1128737, 0.15189, 0.2487961, 0.4417339, 0.8649648", \
            "0.1128825, 0.1519073, 0.2488305, 0.4417907, 0.8650551", \
            "0.1129531, 0.1519399, 0.2488467, 0.4418164, 0.8651", \
            "0.110166, 0.149417, 0.2471435, 0.4420293, 0.8651285" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ( \
            "0.09094471, 0.1144825, 0.1834475, 0.3199293, 0.6190399", \
            "0.100145, 0.1205199, 0.1900255, 0.326893, 0.626254", \
            "0.1185111, 0.1344982, 0.2044177, 0.3417644, 0.6415295", \
            "0.1497708, 0.165781, 0.2344746, 0.3720898, 0.6722903", \
            "0.2025063, 0.2370317, 0.3127821, 0.4496744, 0.7498256" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0874989, 0.1251695, 0.2185812, 0.405054, 0.8151795", \
            "0.08736573, 0.1251383, 0.2185955, 0.4050767, 0.8152154", \
            "0.08687855, 0.1249678, 0.2186228, 0.4051439, 0.8153288", \
            "0.0944072, 0.1278207, 0.218491, 0.405207, 0.8154463", \
            "0.1392267, 0.167516, 0.2392751, 0.4073444, 0.8155207" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.1501871, 0.1778132, 0.2480276, 0.3906655, 0.7070727", \
            "0.159644, 0.1874334, 0.257652, 0.4000836, 0.7162501", \
            "0.1784138, 0.2066564, 0.2772057, 0.4194605, 0.735138", \
            "0.2103168, 0.2391571, 0.3104372, 0.4529302, 0.7682418", \
            "0.2622693, 0.2912217, 0.3638737, 0.5072034, 0.8225874" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.1128191, 0.1518092, 0.2486666, 0.4415476, 0.864726", \
            "0.1128737, 0.15189, 0.2487961, 0.4417339, 0.8649648", \
            "0.1128825, 0.1519073, 0.2488305, 0.4417907, 0.8650551", \
            "0.1129531, 0.1519399, 0.2488467, 0.4418164, 0.8651", \
            "0.110166, 0.149417, 0.2471435, 0.4420293, 0.8651285" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power (energy_5x5) {
          values ( \
            "0.008792452, 0.008742797, 0.008718347, 0.008717272, 0.00824412", \
            "0.00858133, 0.008543416, 0.008537567, 0.008547486, 0.008085332", \
            "0.008420139, 0.008401259, 0.008390084, 0.008411417, 0.007968961", \
            "0.008357735, 0.008361006, 0.008320884, 0.008352102, 0.00794622", \
            "0.008487481, 0.008485969, 0.008413423, 0.008443557, 0.008107348" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.001429488, 0.001440505, 0.001448233, 0.001445397, 0.001415735", \
            "0.001204525, 0.001230203, 0.001254811, 0.001263313, 0.001240691", \
            "0.001013705, 0.001045994, 0.001084045, 0.001105072, 0.001091665", \
            "0.0009330649, 0.0009574828, 0.0009956279, 0.001024885, 0.001021202", \
            "0.001104751, 0.001101838, 0.001109692, 0.00112639, 0.001124758" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (energy_5x5) {
          values ( \
            "0.00399823, 0.00397268, 0.003910238, 0.003842798, 0.00378212", \
            "0.003842678, 0.0038287, 0.003776347, 0.003708563, 0.003642152", \
            "0.003639287, 0.003646177, 0.003626575, 0.003577339, 0.003514067", \
            "0.003467231, 0.003494817, 0.003515457, 0.003501713, 0.003455508", \
            "0.003466723, 0.003501996, 0.003550682, 0.003577852, 0.003565609" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.00948864, 0.009549401, 0.009584328, 0.009582114, 0.009568952", \
            "0.009328956, 0.009396435, 0.009441374, 0.009442259, 0.009426637", \
            "0.009160487, 0.009231044, 0.009297734, 0.009319053, 0.00931242", \
            "0.00901837, 0.009091108, 0.009186375, 0.009247049, 0.009267512", \
            "0.009041439, 0.00910086, 0.009201365, 0.009297496, 0.009360129" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        rise_power (energy_5x5) {
          values ( \
            "0.008539199, 0.00855779, 0.008573597, 0.008578336, 0.008073978", \
            "0.008310086, 0.008348484, 0.008389427, 0.008411712, 0.007924874", \
            "0.008138738, 0.008182937, 0.00824291, 0.008286182, 0.007826027", \
            "0.008080567, 0.008112139, 0.008169527, 0.008226516, 0.007807685", \
            "0.00826537, 0.008267408, 0.008285648, 0.00832374, 0.007963999" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.002029497, 0.002054423, 0.002075375, 0.002086413, 0.002092122", \
            "0.001818827, 0.001866087, 0.001912182, 0.001939452, 0.001954775", \
            "0.001630959, 0.001690511, 0.001761434, 0.001810672, 0.001841053", \
            "0.001533605, 0.001588383, 0.001671954, 0.001744692, 0.001796972", \
            "0.001652683, 0.001683539, 0.001747129, 0.001827546, 0.001905547" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (energy_5x5) {
          values ( \
            "0.005172018, 0.005105429, 0.005021546, 0.004957226, 0.004906662", \
            "0.005073015, 0.005009502, 0.00491906, 0.004842529, 0.004780439", \
            "0.004977109, 0.004934856, 0.004856966, 0.004774802, 0.004700326", \
            "0.004937219, 0.004919097, 0.00487021, 0.004796875, 0.004713802", \
            "0.005056784, 0.005056979, 0.005043776, 0.00500119, 0.004924915" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.008102535, 0.007995927, 0.007836994, 0.007691449, 0.007553401", \
            "0.008005127, 0.007904632, 0.007744408, 0.007587504, 0.007434865", \
            "0.007952825, 0.007870546, 0.007723012, 0.007557472, 0.007382583", \
            "0.007954151, 0.007896082, 0.007777731, 0.00762075, 0.007429618", \
            "0.008096349, 0.008067518, 0.00799365, 0.007869403, 0.007681228" \
          );
        }
      }
    }
  }
  cell (fl_dly4_1) {
    area : 14.5152;
    cell_leakage_power : 741.636;
    leakage_power () {
      when : "!A";
      value : 741.636;
    }
    leakage_power () {
      when : "A";
      value : 692.6926;
    }
    pin (A) {
      direction : input;
      capacitance : 0.004452037;
      rise_capacitance : 0.004452037;
      fall_capacitance : 0.004451898;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ( \
            "0.2425264, 0.2675692, 0.3258578, 0.4389169, 0.6856651", \
            "0.251386, 0.2764267, 0.3347089, 0.4477945, 0.6945418", \
            "0.2681666, 0.2931757, 0.3514806, 0.4645505, 0.711287", \
            "0.2977295, 0.3227522, 0.3810403, 0.4941127, 0.7408666", \
            "0.3490799, 0.3741088, 0.4323731, 0.5454518, 0.7922189" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.04668499, 0.07727089, 0.1540362, 0.3077706, 0.6460974", \
            "0.04668555, 0.0772714, 0.1540356, 0.307771, 0.6460971", \
            "0.04668791, 0.0772727, 0.1540365, 0.3077709, 0.6460974", \
            "0.04668766, 0.07727255, 0.1540363, 0.3077709, 0.6460973", \
            "0.04668698, 0.07727299, 0.154037, 0.3077721, 0.6460983" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.3189025, 0.3418899, 0.3924863, 0.4884442, 0.6965889", \
            "0.326104, 0.3490875, 0.3996819, 0.4956406, 0.703791", \
            "0.3429874, 0.3659737, 0.4165707, 0.5125317, 0.7206923", \
            "0.3782988, 0.4012862, 0.4518841, 0.5478485, 0.7560255", \
            "0.4569394, 0.4799213, 0.5305216, 0.6264956, 0.8346998" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.04444113, 0.0685215, 0.1297334, 0.2538679, 0.5280958", \
            "0.04444094, 0.06852095, 0.1297336, 0.2538678, 0.5280961", \
            "0.04444042, 0.06852096, 0.1297332, 0.2538678, 0.5280961", \
            "0.04443668, 0.06851794, 0.1297322, 0.253867, 0.5280957", \
            "0.04443726, 0.06851851, 0.1297317, 0.2538662, 0.5280951" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          values ( \
            "0.01170191, 0.01181095, 0.01190512, 0.01194523, 0.01180947", \
            "0.01155892, 0.01166753, 0.01176137, 0.01180299, 0.01166898", \
            "0.01132253, 0.01142974, 0.01152475, 0.01156539, 0.01143464", \
            "0.01110986, 0.0112176, 0.01131153, 0.01135226, 0.01123236", \
            "0.0110218, 0.01112922, 0.01122195, 0.01126298, 0.01117481" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.01580337, 0.01592392, 0.0160358, 0.01609105, 0.01611682", \
            "0.0155858, 0.01570614, 0.01581791, 0.01587326, 0.01589915", \
            "0.01541661, 0.01553706, 0.01564883, 0.0157044, 0.01573051", \
            "0.01527062, 0.01539118, 0.01550306, 0.01555873, 0.01558528", \
            "0.01521476, 0.01533499, 0.01544697, 0.01550329, 0.01552976" \
          );
        }
      }
    }
  }
  cell (fl_tap) {
    area : 3.2256;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 0;
  }
}
