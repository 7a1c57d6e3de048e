/* Written by flatch char (make char); from the netlists of signoff extract, in ngspice at corner tt. */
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
      capacitance : 0.004134425;
      rise_capacitance : 0.004134267;
      fall_capacitance : 0.004134425;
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
            "0.01769147, 0.02374951, 0.03806836, 0.06591716, 0.1266475", \
            "0.02592607, 0.0317814, 0.04614047, 0.07420055, 0.135132", \
            "0.03756285, 0.04687254, 0.0631275, 0.09114621, 0.1522172", \
            "0.05117331, 0.06574899, 0.09143884, 0.125736, 0.1867523", \
            "0.06995187, 0.09284208, 0.1345375, 0.1911714, 0.2728646" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.01241833, 0.02041719, 0.04039297, 0.0803502, 0.1682646", \
            "0.01428807, 0.02089961, 0.04039128, 0.08035187, 0.1682648", \
            "0.0242975, 0.02984536, 0.04416485, 0.0804886, 0.1682654", \
            "0.03910684, 0.0479063, 0.06362465, 0.09124713, 0.1692139", \
            "0.06566076, 0.08035233, 0.1061191, 0.1405742, 0.2002044" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.01577678, 0.02059746, 0.03194231, 0.05405983, 0.1023666", \
            "0.02429353, 0.02913724, 0.04060012, 0.06290328, 0.1113516", \
            "0.03605586, 0.04425114, 0.05851057, 0.08082245, 0.129391", \
            "0.05087636, 0.06389289, 0.0866233, 0.1166793, 0.16574", \
            "0.0731963, 0.09418005, 0.1318082, 0.1821648, 0.2539519" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.009226077, 0.01516034, 0.03000131, 0.05967715, 0.1249716", \
            "0.0113046, 0.01591081, 0.03000132, 0.05967552, 0.1249713", \
            "0.02033182, 0.02478242, 0.03451308, 0.06024899, 0.1249716", \
            "0.03425295, 0.04125011, 0.05345686, 0.07243893, 0.1271383", \
            "0.06019888, 0.07234321, 0.09302339, 0.1199505, 0.1617084" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          values ( \
            "0.005275843, 0.005427199, 0.005575327, 0.005660527, 0.005707447", \
            "0.00508227, 0.005195706, 0.005373006, 0.005526126, 0.005634246", \
            "0.005054295, 0.005100879, 0.005212803, 0.005367003, 0.005522643", \
            "0.00520807, 0.005188642, 0.005198278, 0.005268118, 0.005401558", \
            "0.005825974, 0.005707102, 0.005557306, 0.005448106, 0.005413546" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "-0.001228867, -0.001081986, -9.537082e-4, -8.865022e-4, -8.511334e-4", \
            "-0.001456665, -0.001320453, -0.001134782, -9.966316e-4, -9.090088e-4", \
            "-0.001523664, -0.001454928, -0.001309248, -0.00114233, -0.001000197", \
            "-0.001396628, -0.001403372, -0.0013649, -0.001259204, -0.00110967", \
            "-8.039848e-4, -0.000919096, -0.001054924, -0.001134815, -0.001125779" \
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
      capacitance : 0.006522308;
      rise_capacitance : 0.006491917;
      fall_capacitance : 0.006522308;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00754465;
      rise_capacitance : 0.00754465;
      fall_capacitance : 0.007508575;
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
            "0.03698208, 0.0535716, 0.09720344, 0.1839269, 0.3736717", \
            "0.04434702, 0.06102283, 0.1048825, 0.1917975, 0.3816645", \
            "0.05788771, 0.07405075, 0.1178569, 0.2050018, 0.395052", \
            "0.07675148, 0.09679981, 0.1429795, 0.2303586, 0.4206757", \
            "0.1044314, 0.1330955, 0.1956354, 0.2935438, 0.4843862" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.04345698, 0.0705272, 0.136602, 0.260074, 0.5239105", \
            "0.04312386, 0.0702989, 0.1364845, 0.2600708, 0.5239104", \
            "0.04513343, 0.07062937, 0.135153, 0.2599926, 0.5239103", \
            "0.05779493, 0.08098118, 0.1399697, 0.2602617, 0.5239101", \
            "0.08706021, 0.1151515, 0.1729124, 0.2804339, 0.5259641" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.04163551, 0.06004635, 0.1039013, 0.1898935, 0.3773803", \
            "0.04856485, 0.06730289, 0.1114115, 0.1975887, 0.3851949", \
            "0.06384777, 0.08267045, 0.1268774, 0.2132183, 0.4009663", \
            "0.09153994, 0.1144637, 0.1587561, 0.2450166, 0.4328124", \
            "0.1374643, 0.1719202, 0.2347993, 0.3261469, 0.5132805" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.05419257, 0.08042636, 0.1443412, 0.2608915, 0.5111761", \
            "0.05352117, 0.07987153, 0.144017, 0.2608884, 0.5111762", \
            "0.05695285, 0.08094607, 0.1431326, 0.2608787, 0.5111764", \
            "0.07529414, 0.09522997, 0.1505267, 0.260894, 0.5111763", \
            "0.1198315, 0.1447604, 0.1943214, 0.2850294, 0.511889" \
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
            "0.05826953, 0.06843915, 0.09337761, 0.1432874, 0.25356", \
            "0.06669984, 0.07701933, 0.1021584, 0.1521571, 0.2624368", \
            "0.08275869, 0.09328007, 0.1187985, 0.1690929, 0.2794983", \
            "0.1073609, 0.1179594, 0.1437196, 0.194277, 0.3048653", \
            "0.147601, 0.1586857, 0.1845368, 0.235239, 0.345863" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.03333853, 0.04740051, 0.08258963, 0.152955, 0.3077061", \
            "0.03337677, 0.04743579, 0.08263922, 0.1530223, 0.3077836", \
            "0.03349646, 0.04748208, 0.08265412, 0.1530403, 0.307813", \
            "0.0341148, 0.04777392, 0.08261229, 0.1531076, 0.3078237", \
            "0.0385673, 0.05036177, 0.08308405, 0.1526839, 0.3074477" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.068995, 0.08125576, 0.1100889, 0.1664724, 0.2900442", \
            "0.0768635, 0.0891663, 0.1181332, 0.1746037, 0.2981903", \
            "0.09270133, 0.1050456, 0.1343048, 0.1911139, 0.3149057", \
            "0.1177447, 0.1302729, 0.1597338, 0.2168244, 0.3408963", \
            "0.1571603, 0.1700686, 0.1997201, 0.2569932, 0.3813441" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.03328404, 0.04793863, 0.08506637, 0.1598706, 0.3247265", \
            "0.03330733, 0.04794917, 0.08506651, 0.15987, 0.3247264", \
            "0.03348567, 0.04803453, 0.08508444, 0.1598705, 0.3247264", \
            "0.03525036, 0.04921302, 0.08557324, 0.1599147, 0.3247268", \
            "0.04027872, 0.05297836, 0.08749972, 0.1609025, 0.3250872" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ( \
            "0.05826953, 0.06843915, 0.09720344, 0.1839269, 0.3736717", \
            "0.06669984, 0.07701933, 0.1048825, 0.1917975, 0.3816645", \
            "0.08275869, 0.09328007, 0.1187985, 0.2050018, 0.395052", \
            "0.1073609, 0.1179594, 0.1437196, 0.2303586, 0.4206757", \
            "0.147601, 0.1586857, 0.1956354, 0.2935438, 0.4843862" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.04345698, 0.0705272, 0.136602, 0.260074, 0.5239105", \
            "0.04312386, 0.0702989, 0.1364845, 0.2600708, 0.5239104", \
            "0.04513343, 0.07062937, 0.135153, 0.2599926, 0.5239103", \
            "0.05779493, 0.08098118, 0.1399697, 0.2602617, 0.5239101", \
            "0.08706021, 0.1151515, 0.1729124, 0.2804339, 0.5259641" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.068995, 0.08125576, 0.1100889, 0.1898935, 0.3773803", \
            "0.0768635, 0.0891663, 0.1181332, 0.1975887, 0.3851949", \
            "0.09270133, 0.1050456, 0.1343048, 0.2132183, 0.4009663", \
            "0.1177447, 0.1302729, 0.1597338, 0.2450166, 0.4328124", \
            "0.1571603, 0.1719202, 0.2347993, 0.3261469, 0.5132805" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.05419257, 0.08042636, 0.1443412, 0.2608915, 0.5111761", \
            "0.05352117, 0.07987153, 0.144017, 0.2608884, 0.5111762", \
            "0.05695285, 0.08094607, 0.1431326, 0.2608787, 0.5111764", \
            "0.07529414, 0.09522997, 0.1505267, 0.260894, 0.5111763", \
            "0.1198315, 0.1447604, 0.1943214, 0.2850294, 0.511889" \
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
            "0.05509893, 0.07315269, 0.1170636, 0.2036878, 0.3933282", \
            "0.06093986, 0.07921205, 0.1235256, 0.2105025, 0.4003973", \
            "0.07503304, 0.09310554, 0.1374639, 0.2247104, 0.4149198", \
            "0.1022308, 0.1229277, 0.1668044, 0.2538646, 0.4442054", \
            "0.1441544, 0.175412, 0.2368544, 0.3290899, 0.5186516" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.05598394, 0.08024142, 0.1402809, 0.2601102, 0.5237169", \
            "0.05578272, 0.08017372, 0.1402905, 0.2601333, 0.5237564", \
            "0.05722406, 0.07995895, 0.1402633, 0.2601733, 0.5238324", \
            "0.0736238, 0.09214382, 0.1438177, 0.2601549, 0.5238673", \
            "0.1128737, 0.1366659, 0.1832951, 0.2776943, 0.5240037" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.03902223, 0.050724, 0.07925369, 0.1356619, 0.2593308", \
            "0.04657535, 0.05851495, 0.08736827, 0.1440044, 0.2678136", \
            "0.06053942, 0.07247046, 0.1016499, 0.1586417, 0.2827143", \
            "0.08230109, 0.09801069, 0.1301988, 0.1876377, 0.312154", \
            "0.1175275, 0.1416502, 0.1883758, 0.2586473, 0.3855916" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.03204684, 0.04719205, 0.08480614, 0.1597853, 0.3246344", \
            "0.03190205, 0.04712651, 0.08479487, 0.1597912, 0.3246414", \
            "0.03357639, 0.04766108, 0.08465956, 0.1598081, 0.3246717", \
            "0.04530914, 0.05820461, 0.09000488, 0.1603541, 0.3246924", \
            "0.07378904, 0.08927921, 0.1223145, 0.18123, 0.329256" \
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
            "0.05796813, 0.06771182, 0.09239791, 0.1423278, 0.2527327", \
            "0.06688733, 0.0767561, 0.1014617, 0.1512983, 0.2615871", \
            "0.08302949, 0.09313987, 0.1180706, 0.1679348, 0.2781319", \
            "0.1055747, 0.1157752, 0.1410197, 0.1910753, 0.3012614", \
            "0.1416911, 0.152301, 0.1777479, 0.2278494, 0.337926" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.03341866, 0.04748102, 0.08266505, 0.1530517, 0.3078358", \
            "0.03340621, 0.04747392, 0.08266387, 0.1530523, 0.3078358", \
            "0.03346205, 0.04749186, 0.0826667, 0.1530519, 0.3078357", \
            "0.03325087, 0.04741951, 0.08259, 0.1531407, 0.3078357", \
            "0.03545523, 0.04864674, 0.08265616, 0.1523978, 0.3074689" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.09512496, 0.1115435, 0.1530144, 0.2369739, 0.4229272", \
            "0.1036598, 0.120326, 0.1619495, 0.245825, 0.431597", \
            "0.1192427, 0.1363684, 0.1785291, 0.2625925, 0.4482324", \
            "0.140898, 0.158452, 0.2012718, 0.2858274, 0.4715601", \
            "0.1752715, 0.1930394, 0.2361214, 0.3205974, 0.5068689" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.06671909, 0.08970272, 0.1468616, 0.2608222, 0.5110408", \
            "0.066731, 0.08972211, 0.1468991, 0.2608827, 0.5111341", \
            "0.06675562, 0.08973446, 0.1469069, 0.2608969, 0.5111584", \
            "0.06617195, 0.08941343, 0.1470784, 0.260903, 0.5111683", \
            "0.06454608, 0.08700049, 0.1439093, 0.2586488, 0.5106607" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ( \
            "0.05796813, 0.07315269, 0.1170636, 0.2036878, 0.3933282", \
            "0.06688733, 0.07921205, 0.1235256, 0.2105025, 0.4003973", \
            "0.08302949, 0.09313987, 0.1374639, 0.2247104, 0.4149198", \
            "0.1055747, 0.1229277, 0.1668044, 0.2538646, 0.4442054", \
            "0.1441544, 0.175412, 0.2368544, 0.3290899, 0.5186516" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.05598394, 0.08024142, 0.1402809, 0.2601102, 0.5237169", \
            "0.05578272, 0.08017372, 0.1402905, 0.2601333, 0.5237564", \
            "0.05722406, 0.07995895, 0.1402633, 0.2601733, 0.5238324", \
            "0.0736238, 0.09214382, 0.1438177, 0.2601549, 0.5238673", \
            "0.1128737, 0.1366659, 0.1832951, 0.2776943, 0.5240037" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.09512496, 0.1115435, 0.1530144, 0.2369739, 0.4229272", \
            "0.1036598, 0.120326, 0.1619495, 0.245825, 0.431597", \
            "0.1192427, 0.1363684, 0.1785291, 0.2625925, 0.4482324", \
            "0.140898, 0.158452, 0.2012718, 0.2858274, 0.4715601", \
            "0.1752715, 0.1930394, 0.2361214, 0.3205974, 0.5068689" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.06671909, 0.08970272, 0.1468616, 0.2608222, 0.5110408", \
            "0.066731, 0.08972211, 0.1468991, 0.2608827, 0.5111341", \
            "0.06675562, 0.08973446, 0.1469069, 0.2608969, 0.5111584", \
            "0.06617195, 0.08941343, 0.1470784, 0.260903, 0.5111683", \
            "0.07378904, 0.08927921, 0.1439093, 0.2586488, 0.5106607" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power (energy_5x5) {
          values ( \
            "0.01119029, 0.01122817, 0.01126237, 0.01127934, 0.01126967", \
            "0.0109001, 0.01095142, 0.01100805, 0.011043, 0.01104551", \
            "0.0107721, 0.0108166, 0.01088042, 0.01093084, 0.01094807", \
            "0.01085959, 0.01088345, 0.01093251, 0.01098745, 0.01101965", \
            "0.01148914, 0.01147506, 0.01147255, 0.01149381, 0.01152077" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.001266297, 0.001290701, 0.001313186, 0.001323206, 0.001319974", \
            "0.0009467768, 0.000988463, 0.00103489, 0.001063025, 0.00107175", \
            "0.0007768085, 0.0008143165, 0.0008683527, 0.000910451, 0.0009318274", \
            "0.0008670054, 0.0008782746, 0.0009087304, 0.0009471386, 0.0009750374", \
            "0.00159131, 0.001548155, 0.001500699, 0.001478767, 0.001475425" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (energy_5x5) {
          values ( \
            "0.0048014, 0.004776734, 0.004701929, 0.004617224, 0.004546268", \
            "0.004540332, 0.004537949, 0.004491547, 0.004416566, 0.004341415", \
            "0.00426572, 0.00429697, 0.004308849, 0.004276588, 0.004217401", \
            "0.004178877, 0.004224913, 0.004278544, 0.004295002, 0.004266528", \
            "0.004544756, 0.004584041, 0.004652875, 0.004712664, 0.004732374" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.0118368, 0.0119249, 0.01198304, 0.01198897, 0.01197702", \
            "0.01159383, 0.01168651, 0.01176294, 0.01178123, 0.01177179", \
            "0.01138478, 0.01148142, 0.01159656, 0.01165921, 0.01167614", \
            "0.01135415, 0.01144229, 0.01157727, 0.01168573, 0.0117426", \
            "0.01178305, 0.01184465, 0.01196501, 0.01209994, 0.01220746" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        rise_power (energy_5x5) {
          values ( \
            "0.01054623, 0.01058608, 0.0106237, 0.01064404, 0.01063694", \
            "0.01024079, 0.01030059, 0.01037442, 0.01042576, 0.01044007", \
            "0.01011841, 0.01016621, 0.01024655, 0.01032218, 0.01036264", \
            "0.01026045, 0.01027473, 0.01031818, 0.01038541, 0.01044246", \
            "0.01107439, 0.01103483, 0.01098824, 0.01097116, 0.01098333" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.002315864, 0.00236228, 0.002403009, 0.002425461, 0.002437533", \
            "0.002007312, 0.002082432, 0.002163252, 0.002214768, 0.002245021", \
            "0.001820119, 0.001898203, 0.002006215, 0.002091343, 0.002148343", \
            "0.001855233, 0.001910061, 0.002010945, 0.002117997, 0.002207133", \
            "0.002474075, 0.002480819, 0.002517179, 0.002590799, 0.002687555" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (energy_5x5) {
          values ( \
            "0.006440803, 0.006356555, 0.006246505, 0.006161608, 0.006101911", \
            "0.006286712, 0.006221074, 0.006114226, 0.006015645, 0.005938897", \
            "0.006194851, 0.006163759, 0.006089197, 0.005994206, 0.005903517", \
            "0.006261738, 0.006256157, 0.006223902, 0.006154219, 0.006060507", \
            "0.006757987, 0.00676658, 0.006768995, 0.006744551, 0.006676272" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.00990144, 0.009786732, 0.009613816, 0.009459241, 0.009334862", \
            "0.009753695, 0.009659847, 0.00949904, 0.009335067, 0.009191093", \
            "0.009660371, 0.009606407, 0.009491595, 0.009342779, 0.009185751", \
            "0.009708095, 0.009688713, 0.009629741, 0.009521857, 0.009370846", \
            "0.01016766, 0.01017434, 0.01016986, 0.01012596, 0.0100181" \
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
      capacitance : 0.004581375;
      rise_capacitance : 0.004579608;
      fall_capacitance : 0.004581375;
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
            "0.1531805, 0.1692619, 0.2064447, 0.2783027, 0.4349548", \
            "0.1613084, 0.177387, 0.2145682, 0.2864267, 0.4430803", \
            "0.1761178, 0.1921946, 0.2293741, 0.301233, 0.4578876", \
            "0.197584, 0.2136576, 0.2508367, 0.3226982, 0.4793571", \
            "0.2318678, 0.2479097, 0.2850935, 0.3569773, 0.5136601" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.02972232, 0.04939449, 0.09879602, 0.1977705, 0.4156397", \
            "0.02972326, 0.04939327, 0.09879652, 0.1977697, 0.4156397", \
            "0.02972133, 0.04939409, 0.09879598, 0.1977705, 0.4156396", \
            "0.02971883, 0.04939222, 0.09879599, 0.1977703, 0.4156393", \
            "0.02971095, 0.04935624, 0.09878105, 0.1977613, 0.4156391" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.2021521, 0.2163352, 0.2469258, 0.3043483, 0.4286197", \
            "0.2095714, 0.2237541, 0.2543442, 0.311767, 0.43604", \
            "0.2262106, 0.2403932, 0.2709847, 0.3284096, 0.4526819", \
            "0.2585533, 0.2727357, 0.3033252, 0.3607502, 0.4850274", \
            "0.3179811, 0.3321488, 0.3627469, 0.4201866, 0.5444717" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.02699289, 0.0414462, 0.07811815, 0.1525947, 0.3173798", \
            "0.02698917, 0.04144528, 0.07811811, 0.1525943, 0.3173802", \
            "0.02699317, 0.04144641, 0.07811852, 0.1525947, 0.3173798", \
            "0.02698911, 0.0414467, 0.07811823, 0.1525942, 0.3173802", \
            "0.02699123, 0.04145178, 0.07812461, 0.1525963, 0.31738" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          values ( \
            "0.01463435, 0.01478533, 0.01492079, 0.01498283, 0.01500264", \
            "0.01434837, 0.01449899, 0.01463408, 0.01469625, 0.01471619", \
            "0.0140336, 0.01418399, 0.01431872, 0.01438087, 0.01440099", \
            "0.01386949, 0.01401951, 0.014154, 0.01421639, 0.01423714", \
            "0.01407054, 0.01421781, 0.01435349, 0.01441803, 0.01444121" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.01987819, 0.02004894, 0.02020719, 0.02028626, 0.02032071", \
            "0.01959477, 0.0197654, 0.01992353, 0.02000272, 0.02003741", \
            "0.01940794, 0.01957857, 0.01973694, 0.01981636, 0.01985106", \
            "0.01931637, 0.01948724, 0.01964513, 0.01972479, 0.01975983", \
            "0.01956736, 0.01973716, 0.01989588, 0.01997746, 0.02001406" \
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
