/* Written by flatch char (make lib); from the netlists of signoff extract, in ngspice at corner tt. */
library (flatch_tt) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (flatch_tt) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flatch_tt;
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
    cell_leakage_power : 78.51432;
    leakage_power () {
      when : "!A";
      value : 37.48128;
    }
    leakage_power () {
      when : "A";
      value : 78.51432;
    }
    pin (A) {
      direction : input;
      capacitance : 0.004134242;
      rise_capacitance : 0.004134242;
      fall_capacitance : 0.004132708;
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
            "0.01769123, 0.02374929, 0.03806809, 0.06591693, 0.1266461", \
            "0.02592607, 0.03178139, 0.04614086, 0.07420068, 0.1351314", \
            "0.03756294, 0.04687227, 0.06312718, 0.0911458, 0.1522159", \
            "0.05117592, 0.06574802, 0.09143934, 0.1257361, 0.1867514", \
            "0.06995173, 0.09284193, 0.1345378, 0.1911718, 0.2728643" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.01241831, 0.02041719, 0.04039297, 0.08034748, 0.1682622", \
            "0.01428807, 0.02089961, 0.04039128, 0.080349, 0.1682624", \
            "0.02429713, 0.02984528, 0.04416477, 0.08048549, 0.168263", \
            "0.039104, 0.04790745, 0.06362411, 0.09124395, 0.1692114", \
            "0.06566036, 0.0803516, 0.1061186, 0.1405741, 0.2002041" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.01577678, 0.02059735, 0.03194216, 0.05405969, 0.102366", \
            "0.02429353, 0.02913724, 0.04060096, 0.06290259, 0.1113509", \
            "0.03605585, 0.04425111, 0.05851049, 0.08082221, 0.1293908", \
            "0.05087695, 0.0638932, 0.08662417, 0.1166797, 0.1657403", \
            "0.0731963, 0.09418006, 0.1318083, 0.1821649, 0.253952" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.009226077, 0.01516033, 0.03000131, 0.05967716, 0.1249716", \
            "0.0113046, 0.01591082, 0.03000132, 0.05967553, 0.1249713", \
            "0.02033183, 0.02478245, 0.03451315, 0.06024905, 0.1249716", \
            "0.03425224, 0.04124976, 0.05345589, 0.07243856, 0.1271382", \
            "0.06019887, 0.0723432, 0.09302336, 0.1199504, 0.1617084" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          values ( \
            "0.005275891, 0.005427295, 0.005575447, 0.005660407, 0.005707567", \
            "0.005082294, 0.005195754, 0.005373126, 0.005526246, 0.005634126", \
            "0.005052999, 0.005099667, 0.005211603, 0.005365563, 0.005521203", \
            "0.005208298, 0.005188546, 0.005198158, 0.005267758, 0.005401438", \
            "0.00582595, 0.005707126, 0.005557426, 0.005448106, 0.005413426" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "-0.001228879, -0.001082017, -0.000953731, -8.865166e-4, -8.511958e-4", \
            "-0.001456665, -0.001320453, -0.001134755, -0.00099679, -9.091648e-4", \
            "-0.001523664, -0.001454928, -0.001309272, -0.001142387, -0.001000257", \
            "-0.00139664, -0.001403384, -0.001364924, -0.00125924, -0.001109706", \
            "-8.040052e-4, -0.000919114, -0.001054941, -0.001134832, -0.001125795" \
          );
        }
      }
    }
  }
  cell (fl_xnor2_1) {
    area : 12.9024;
    cell_leakage_power : 280.2779;
    leakage_power () {
      when : "!A&!B";
      value : 125.7288;
    }
    leakage_power () {
      when : "!A&B";
      value : 280.2779;
    }
    leakage_power () {
      when : "A&!B";
      value : 216.8452;
    }
    leakage_power () {
      when : "A&B";
      value : 234.633;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00649185;
      rise_capacitance : 0.00649185;
      fall_capacitance : 0.006486967;
    }
    pin (B) {
      direction : input;
      capacitance : 0.007544733;
      rise_capacitance : 0.007544733;
      fall_capacitance : 0.007505025;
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
            "0.03600429, 0.05024492, 0.08999869, 0.1768501, 0.3666029", \
            "0.04326548, 0.05770337, 0.09746672, 0.1845115, 0.3743833", \
            "0.05678622, 0.07146764, 0.110272, 0.1975659, 0.3876271", \
            "0.07541709, 0.09428251, 0.1353889, 0.2228863, 0.4132245", \
            "0.1027548, 0.1301395, 0.1858189, 0.2859378, 0.4769544" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0404871, 0.06527008, 0.13105, 0.2598543, 0.5239115", \
            "0.04012044, 0.06516788, 0.1307599, 0.2598382, 0.5239115", \
            "0.04256542, 0.0665356, 0.1288861, 0.2596309, 0.5239114", \
            "0.05546552, 0.07794304, 0.1338686, 0.2604331, 0.5239108", \
            "0.08434651, 0.1117032, 0.1668456, 0.2831358, 0.5267756" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.04163594, 0.06004675, 0.1039123, 0.1899048, 0.3773849", \
            "0.04856473, 0.06730265, 0.1114216, 0.1976002, 0.3851991", \
            "0.06384802, 0.0826707, 0.1268871, 0.2132299, 0.4009704", \
            "0.09157785, 0.1144823, 0.1587665, 0.2450301, 0.4328199", \
            "0.1375412, 0.171972, 0.2348409, 0.3262002, 0.5133017" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.05419299, 0.08042672, 0.1443522, 0.2609016, 0.5111837", \
            "0.05352151, 0.07987179, 0.1440276, 0.2608994, 0.5111839", \
            "0.05695324, 0.08094641, 0.1431426, 0.2608895, 0.511184", \
            "0.07531493, 0.09523763, 0.1505334, 0.2609038, 0.5111839", \
            "0.1198722, 0.1447828, 0.1943189, 0.2850054, 0.5118954" \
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
            "0.05826956, 0.06843919, 0.09337758, 0.1432872, 0.2535599", \
            "0.06669961, 0.07701902, 0.1021573, 0.1521561, 0.262436", \
            "0.08275871, 0.09328, 0.1187983, 0.1690928, 0.2794985", \
            "0.1073617, 0.1179602, 0.1437199, 0.1942778, 0.3048665", \
            "0.1476051, 0.1586914, 0.1845371, 0.2352407, 0.3458649" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.03333852, 0.0473932, 0.08258323, 0.152951, 0.3077043", \
            "0.03337678, 0.0474251, 0.08263267, 0.1530185, 0.3077818", \
            "0.03349646, 0.04747379, 0.08264695, 0.1530364, 0.3078112", \
            "0.03411456, 0.04776247, 0.08260463, 0.1531035, 0.307822", \
            "0.03856532, 0.05034114, 0.08306519, 0.1526751, 0.3074455" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.06899972, 0.08126001, 0.1100964, 0.1664776, 0.2900468", \
            "0.07686849, 0.08917092, 0.1181422, 0.1746102, 0.2981928", \
            "0.09270641, 0.1050506, 0.1343139, 0.1911201, 0.3149079", \
            "0.1177517, 0.1302864, 0.1597449, 0.2168342, 0.3409036", \
            "0.157184, 0.170082, 0.1997289, 0.257002, 0.3813522" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.03328398, 0.04793746, 0.08506625, 0.1598704, 0.3247268", \
            "0.0333074, 0.04794594, 0.08506853, 0.15987, 0.3247266", \
            "0.03348552, 0.04803274, 0.08508666, 0.1598703, 0.3247266", \
            "0.03524975, 0.04921474, 0.08557412, 0.1599145, 0.324727", \
            "0.04027602, 0.05296491, 0.08749375, 0.1609025, 0.3250874" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ( \
            "0.05826956, 0.06843919, 0.09337758, 0.1768501, 0.3666029", \
            "0.06669961, 0.07701902, 0.1021573, 0.1845115, 0.3743833", \
            "0.08275871, 0.09328, 0.1187983, 0.1975659, 0.3876271", \
            "0.1073617, 0.1179602, 0.1437199, 0.2228863, 0.4132245", \
            "0.1476051, 0.1586914, 0.1858189, 0.2859378, 0.4769544" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0404871, 0.06527008, 0.13105, 0.2598543, 0.5239115", \
            "0.04012044, 0.06516788, 0.1307599, 0.2598382, 0.5239115", \
            "0.04256542, 0.0665356, 0.1288861, 0.2596309, 0.5239114", \
            "0.05546552, 0.07794304, 0.1338686, 0.2604331, 0.5239108", \
            "0.08434651, 0.1117032, 0.1668456, 0.2831358, 0.5267756" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.06899972, 0.08126001, 0.1100964, 0.1899048, 0.3773849", \
            "0.07686849, 0.08917092, 0.1181422, 0.1976002, 0.3851991", \
            "0.09270641, 0.1050506, 0.1343139, 0.2132299, 0.4009704", \
            "0.1177517, 0.1302864, 0.1597449, 0.2450301, 0.4328199", \
            "0.157184, 0.171972, 0.2348409, 0.3262002, 0.5133017" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.05419299, 0.08042672, 0.1443522, 0.2609016, 0.5111837", \
            "0.05352151, 0.07987179, 0.1440276, 0.2608994, 0.5111839", \
            "0.05695324, 0.08094641, 0.1431426, 0.2608895, 0.511184", \
            "0.07531493, 0.09523763, 0.1505334, 0.2609038, 0.5111839", \
            "0.1198722, 0.1447828, 0.1943189, 0.2850054, 0.5118954" \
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
            "0.0550881, 0.073142, 0.1170533, 0.2036799, 0.3933202", \
            "0.06092895, 0.07920144, 0.1235156, 0.210495, 0.40039", \
            "0.07502193, 0.09309496, 0.1374534, 0.2247021, 0.4149116", \
            "0.1022171, 0.1229171, 0.1667952, 0.2538576, 0.4441984", \
            "0.1441322, 0.1753954, 0.236842, 0.3290814, 0.5186441" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.05600155, 0.0802504, 0.1402806, 0.2601136, 0.5237175", \
            "0.05579802, 0.08018527, 0.1402905, 0.260137, 0.5237574", \
            "0.05723957, 0.07997654, 0.140264, 0.2601772, 0.523834", \
            "0.07363723, 0.09218297, 0.1438224, 0.2601591, 0.523869", \
            "0.112899, 0.13674, 0.183313, 0.2777021, 0.5240059" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.03901682, 0.05071822, 0.0792515, 0.1356576, 0.2593251", \
            "0.04657483, 0.05851446, 0.08737151, 0.1440059, 0.267814", \
            "0.06053917, 0.07247023, 0.1016524, 0.1586429, 0.2827146", \
            "0.08230036, 0.09801009, 0.1301984, 0.1876385, 0.3121538", \
            "0.1175291, 0.1416494, 0.1883737, 0.258646, 0.3855905" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.03204641, 0.04719034, 0.08480819, 0.1597808, 0.3246318", \
            "0.03190205, 0.04712511, 0.08479697, 0.1597866, 0.3246388", \
            "0.03357651, 0.04765809, 0.08466106, 0.1598035, 0.3246692", \
            "0.04530953, 0.05820456, 0.0900036, 0.1603501, 0.3246898", \
            "0.07379364, 0.08927585, 0.1223156, 0.1812263, 0.3292536" \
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
            "0.05796789, 0.06771152, 0.09239737, 0.142327, 0.2527316", \
            "0.06688645, 0.07675499, 0.1014602, 0.1512962, 0.2615843", \
            "0.08302855, 0.09313993, 0.1180701, 0.167934, 0.2781306", \
            "0.1055749, 0.1157752, 0.1410204, 0.1910755, 0.3012615", \
            "0.1416784, 0.1522969, 0.1777453, 0.2278494, 0.3379262" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.03341867, 0.04747139, 0.08265816, 0.1530499, 0.307835", \
            "0.03340624, 0.04746436, 0.08265717, 0.15305, 0.307835", \
            "0.033462, 0.0474823, 0.08265988, 0.1530496, 0.3078349", \
            "0.03325087, 0.04741171, 0.08258361, 0.1531386, 0.3078349", \
            "0.03545283, 0.04863213, 0.08264472, 0.1523933, 0.3074681" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.09098952, 0.1071777, 0.1483437, 0.2320062, 0.4177289", \
            "0.09990447, 0.1162833, 0.1575159, 0.241016, 0.4264929", \
            "0.1163174, 0.1330653, 0.1746547, 0.2581533, 0.4433361", \
            "0.1387939, 0.1559944, 0.1981166, 0.2819003, 0.4669446", \
            "0.1738603, 0.1914265, 0.2339779, 0.3175666, 0.5028513" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.06676659, 0.08973073, 0.1468818, 0.2608283, 0.5110428", \
            "0.06677447, 0.08974431, 0.1469174, 0.2608898, 0.5111369", \
            "0.06679577, 0.08975603, 0.1469259, 0.2609028, 0.5111613", \
            "0.06611333, 0.08932585, 0.1471739, 0.2609111, 0.511171", \
            "0.06460517, 0.08705559, 0.1438842, 0.258585, 0.5105625" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ( \
            "0.05796789, 0.073142, 0.1170533, 0.2036799, 0.3933202", \
            "0.06688645, 0.07920144, 0.1235156, 0.210495, 0.40039", \
            "0.08302855, 0.09313993, 0.1374534, 0.2247021, 0.4149116", \
            "0.1055749, 0.1229171, 0.1667952, 0.2538576, 0.4441984", \
            "0.1441322, 0.1753954, 0.236842, 0.3290814, 0.5186441" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.05600155, 0.0802504, 0.1402806, 0.2601136, 0.5237175", \
            "0.05579802, 0.08018527, 0.1402905, 0.260137, 0.5237574", \
            "0.05723957, 0.07997654, 0.140264, 0.2601772, 0.523834", \
            "0.07363723, 0.09218297, 0.1438224, 0.2601591, 0.523869", \
            "0.112899, 0.13674, 0.183313, 0.2777021, 0.5240059" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.09098952, 0.1071777, 0.1483437, 0.2320062, 0.4177289", \
            "0.09990447, 0.1162833, 0.1575159, 0.241016, 0.4264929", \
            "0.1163174, 0.1330653, 0.1746547, 0.2581533, 0.4433361", \
            "0.1387939, 0.1559944, 0.1981166, 0.2819003, 0.4669446", \
            "0.1738603, 0.1914265, 0.2339779, 0.3175666, 0.5028513" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.06676659, 0.08973073, 0.1468818, 0.2608283, 0.5110428", \
            "0.06677447, 0.08974431, 0.1469174, 0.2608898, 0.5111369", \
            "0.06679577, 0.08975603, 0.1469259, 0.2609028, 0.5111613", \
            "0.06611333, 0.08932585, 0.1471739, 0.2609111, 0.511171", \
            "0.07379364, 0.08927585, 0.1438842, 0.258585, 0.5105625" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power (energy_5x5) {
          values ( \
            "0.01085385, 0.01079359, 0.01080259, 0.0108174, 0.01080211", \
            "0.01056513, 0.01052635, 0.01054839, 0.01058131, 0.0105782", \
            "0.01043837, 0.01043484, 0.01041992, 0.01046818, 0.01047978", \
            "0.01053234, 0.01053541, 0.01047681, 0.01052901, 0.01055554", \
            "0.01118451, 0.01115761, 0.01103078, 0.01104533, 0.01106427" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.001266368, 0.001290773, 0.001313881, 0.001323961, 0.001320309", \
            "0.0009467372, 0.0009884107, 0.001035443, 0.001063734, 0.001071956", \
            "0.0007768566, 0.0008143542, 0.0008689353, 0.0009112369, 0.0009321341", \
            "0.0008681811, 0.0008791191, 0.0009093009, 0.000947964, 0.0009754748", \
            "0.001592929, 0.00154939, 0.001501801, 0.001480493, 0.001476262" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (energy_5x5) {
          values ( \
            "0.004801377, 0.004776495, 0.004701809, 0.004617344, 0.004546388", \
            "0.0045402, 0.004537517, 0.004491307, 0.004416566, 0.004341535", \
            "0.00426566, 0.004296682, 0.004308729, 0.004276708, 0.004217521", \
            "0.004178769, 0.004224402, 0.004278191, 0.004294888, 0.004266533", \
            "0.00454446, 0.004582967, 0.004651801, 0.004712192, 0.004732139" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.01171944, 0.01180748, 0.01186627, 0.01187217, 0.01186035", \
            "0.01148023, 0.01157289, 0.01165006, 0.01166815, 0.01165875", \
            "0.01127543, 0.01137209, 0.01148811, 0.01155054, 0.01156745", \
            "0.01125327, 0.01134241, 0.01147717, 0.01158551, 0.01164249", \
            "0.01169049, 0.01175132, 0.01187156, 0.01200634, 0.0121141" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        rise_power (energy_5x5) {
          values ( \
            "0.01049862, 0.01053844, 0.01057631, 0.01059689, 0.01058979", \
            "0.01019317, 0.01025295, 0.0103269, 0.01037848, 0.0103928", \
            "0.0100693, 0.01011701, 0.01019759, 0.01027346, 0.01031404", \
            "0.010214, 0.01022806, 0.01027163, 0.01033922, 0.01039627", \
            "0.01102975, 0.01099007, 0.01094349, 0.0109264, 0.01093893" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.002315192, 0.002361752, 0.002403165, 0.002425173, 0.002437005", \
            "0.002007024, 0.00208212, 0.002163648, 0.002214744, 0.002244805", \
            "0.001820083, 0.001898143, 0.002006767, 0.002091535, 0.002148343", \
            "0.001855149, 0.001909989, 0.002010957, 0.002118129, 0.002207073", \
            "0.002472695, 0.002479607, 0.002516291, 0.002590115, 0.002686991" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (energy_5x5) {
          values ( \
            "0.006440767, 0.006356255, 0.006246265, 0.006161488, 0.006101911", \
            "0.006286519, 0.00622057, 0.006113746, 0.006015405, 0.005938536", \
            "0.006194767, 0.006163542, 0.006089076, 0.005994206, 0.005903397", \
            "0.006261726, 0.006256241, 0.006223901, 0.006154099, 0.006060507", \
            "0.006757231, 0.006765824, 0.006768755, 0.006744671, 0.006676272" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.009874408, 0.009740422, 0.009541717, 0.009362498, 0.009219149", \
            "0.009760664, 0.009642174, 0.00944772, 0.009252061, 0.009083395", \
            "0.009741033, 0.009654211, 0.009489674, 0.009292699, 0.009096964", \
            "0.009874113, 0.009822663, 0.009702042, 0.009527608, 0.009317891", \
            "0.01041469, 0.010403, 0.01034953, 0.01023041, 0.01003688" \
          );
        }
      }
    }
  }
  cell (fl_dly4_1) {
    area : 14.5152;
    cell_leakage_power : 206.2433;
    leakage_power () {
      when : "!A";
      value : 163.9848;
    }
    leakage_power () {
      when : "A";
      value : 206.2433;
    }
    pin (A) {
      direction : input;
      capacitance : 0.004579483;
      rise_capacitance : 0.004579483;
      fall_capacitance : 0.004579408;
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
            "0.1531695, 0.169252, 0.2064372, 0.2782947, 0.4349486", \
            "0.161296, 0.1773721, 0.2145609, 0.2864203, 0.4430746", \
            "0.176107, 0.192185, 0.2293591, 0.3012201, 0.4578758", \
            "0.1975733, 0.2136499, 0.2508306, 0.3226935, 0.4793529", \
            "0.2318601, 0.2479083, 0.2850908, 0.3569775, 0.5136607" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.02971906, 0.04939148, 0.09879556, 0.1977707, 0.4156395", \
            "0.02972063, 0.04939078, 0.09879614, 0.1977698, 0.4156398", \
            "0.02971817, 0.04939107, 0.09879548, 0.1977708, 0.4156398", \
            "0.02971558, 0.04938946, 0.09879493, 0.1977705, 0.4156394", \
            "0.02970387, 0.04934401, 0.09877833, 0.1977613, 0.4156392" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.1987285, 0.2128827, 0.243441, 0.3008468, 0.4251059", \
            "0.2061481, 0.2203004, 0.2508609, 0.3082664, 0.4325252", \
            "0.2227877, 0.2369402, 0.2674999, 0.3249081, 0.4491682", \
            "0.2550615, 0.2692135, 0.2997749, 0.3571849, 0.4814478", \
            "0.3138724, 0.3280007, 0.3585686, 0.4159927, 0.5402703" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0271008, 0.04152827, 0.07816107, 0.1526093, 0.3173853", \
            "0.02710631, 0.04153073, 0.07816109, 0.1526094, 0.3173849", \
            "0.02710148, 0.04152887, 0.07816065, 0.152609, 0.3173853", \
            "0.02710698, 0.04153085, 0.07816046, 0.152609, 0.3173847", \
            "0.02710111, 0.0415342, 0.07816464, 0.1526107, 0.317385" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          values ( \
            "0.01463387, 0.01478569, 0.01492091, 0.01498271, 0.01500276", \
            "0.01434753, 0.01449851, 0.0146342, 0.01469625, 0.01471619", \
            "0.014033, 0.01418423, 0.01431787, 0.01438003, 0.01440015", \
            "0.01386853, 0.01401939, 0.01415388, 0.01421615, 0.01423678", \
            "0.01407054, 0.01421781, 0.01435349, 0.01441803, 0.01444121" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.01958615, 0.01975198, 0.01990506, 0.01998196, 0.0200157", \
            "0.01930274, 0.01946832, 0.01962152, 0.01969855, 0.01973216", \
            "0.01911422, 0.01927993, 0.01943312, 0.01951039, 0.01954424", \
            "0.01902926, 0.01919485, 0.01934816, 0.01942567, 0.01945987", \
            "0.01929217, 0.01945476, 0.01960903, 0.01968856, 0.01972468" \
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
