/* Written by flatch char (make char); from the netlists of signoff extract, in ngspice at corner ss. */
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
      capacitance : 0.004015991;
      rise_capacitance : 0.004015861;
      fall_capacitance : 0.004015991;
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
            "0.0261906, 0.03557063, 0.05777671, 0.1012453, 0.1963053", \
            "0.03431772, 0.0436841, 0.06618082, 0.1099638, 0.2052468", \
            "0.050912, 0.06135001, 0.08369029, 0.1276451, 0.2231886", \
            "0.07235253, 0.0895941, 0.1194288, 0.1636588, 0.2593163", \
            "0.1035695, 0.1326998, 0.1835575, 0.2502562, 0.3505259" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.01957117, 0.03191523, 0.06279651, 0.1245576, 0.2604391", \
            "0.0195628, 0.03191719, 0.06279609, 0.1245579, 0.2604396", \
            "0.02716996, 0.03574087, 0.06303524, 0.124559, 0.2604389", \
            "0.04593402, 0.05559598, 0.075369, 0.1270489, 0.2604397", \
            "0.08084786, 0.09709584, 0.1250978, 0.1647915, 0.2713986" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.0238195, 0.03174775, 0.05054712, 0.08743211, 0.1681747", \
            "0.03221929, 0.04023599, 0.05934384, 0.09649172, 0.1774032", \
            "0.04870085, 0.05840046, 0.07744443, 0.1147794, 0.1959023", \
            "0.0706271, 0.08635274, 0.113541, 0.1518927, 0.2330989", \
            "0.1047087, 0.1314142, 0.1778991, 0.2387239, 0.3270045" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.01556517, 0.02540425, 0.05001466, 0.09924413, 0.207546", \
            "0.01556589, 0.02540551, 0.05001354, 0.09924347, 0.2075465", \
            "0.02358257, 0.02973103, 0.05061269, 0.09924363, 0.2075465", \
            "0.04081608, 0.04879344, 0.0638783, 0.102829, 0.2075461", \
            "0.07444621, 0.08826358, 0.1115935, 0.1429464, 0.2216614" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          values ( \
            "0.004328253, 0.004429481, 0.00451195, 0.00455407, 0.004576102", \
            "0.004149984, 0.004259204, 0.004392714, 0.004484622, 0.00454089", \
            "0.004056296, 0.004129228, 0.004255761, 0.004381365, 0.004479645", \
            "0.004053405, 0.004082187, 0.004155303, 0.004265571, 0.004389879", \
            "0.004225017, 0.00419644, 0.004181071, 0.004207855, 0.004289935" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "-8.029387e-4, -7.097444e-4, -6.388953e-4, -6.045719e-4, -5.869905e-4", \
            "-9.902188e-4, -0.000873514, -7.442812e-4, -6.632737e-4, -6.164578e-4", \
            "-0.001105929, -0.001018243, -8.778535e-4, -7.548426e-4, -6.677536e-4", \
            "-0.001119913, -0.00108248, -9.907525e-4, -8.667556e-4, -7.454273e-4", \
            "-9.419422e-4, -9.683871e-4, -9.768338e-4, -9.349611e-4, -8.387007e-4" \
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
      capacitance : 0.00632913;
      rise_capacitance : 0.006304778;
      fall_capacitance : 0.00632913;
    }
    pin (B) {
      direction : input;
      capacitance : 0.007340065;
      rise_capacitance : 0.007340065;
      fall_capacitance : 0.007305583;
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
            "0.05687308, 0.08332441, 0.1521312, 0.2888576, 0.5882371", \
            "0.06519446, 0.09192895, 0.1610504, 0.2979689, 0.597462", \
            "0.08030879, 0.1068643, 0.1762073, 0.3133924, 0.6130689", \
            "0.1076641, 0.1348739, 0.2040873, 0.3416097, 0.6415733", \
            "0.1530694, 0.1900547, 0.272056, 0.4108784, 0.7114109" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.06891006, 0.1108862, 0.2133425, 0.4051642, 0.8156666", \
            "0.06900043, 0.1110539, 0.2135642, 0.4051745, 0.8156669", \
            "0.06823443, 0.1100785, 0.2128158, 0.405148, 0.8156669", \
            "0.07600549, 0.1141088, 0.2117382, 0.4050042, 0.815667", \
            "0.1093091, 0.1473412, 0.2324653, 0.4114218, 0.815663" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.0718097, 0.1029963, 0.1775304, 0.32394, 0.643295", \
            "0.07871209, 0.1103298, 0.1851995, 0.3318287, 0.6513165", \
            "0.09376284, 0.1258759, 0.2010757, 0.3479933, 0.6676857", \
            "0.1266413, 0.1584344, 0.2336076, 0.3807121, 0.7006205", \
            "0.1940189, 0.2377573, 0.3175264, 0.464001, 0.7837433" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.09464253, 0.1388568, 0.2460469, 0.4418311, 0.8651733", \
            "0.09402924, 0.1384007, 0.2458483, 0.4418304, 0.8651736", \
            "0.09323786, 0.137302, 0.2452321, 0.4418283, 0.8651736", \
            "0.1037459, 0.1426175, 0.2447177, 0.4418181, 0.8651735", \
            "0.1539025, 0.1853857, 0.2708149, 0.4460246, 0.8651738" \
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
            "0.09154089, 0.1074658, 0.1466824, 0.2252764, 0.398937", \
            "0.1002945, 0.1163768, 0.1557514, 0.2343822, 0.4080222", \
            "0.117692, 0.1340278, 0.173821, 0.2527099, 0.4264226", \
            "0.1499707, 0.166518, 0.2067931, 0.2861465, 0.4601006", \
            "0.2078199, 0.2246281, 0.2651199, 0.3447937, 0.5190138" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.05188658, 0.07369127, 0.1282653, 0.2374048, 0.4774151", \
            "0.05193896, 0.07375683, 0.1283608, 0.2375215, 0.4775342", \
            "0.05198662, 0.07378598, 0.1283963, 0.2375753, 0.4776073", \
            "0.0525184, 0.07397234, 0.1284262, 0.2375985, 0.4776443", \
            "0.05531939, 0.07530335, 0.1285539, 0.2373595, 0.4776769" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.1097442, 0.1299717, 0.1780073, 0.272371, 0.4794369", \
            "0.1178931, 0.1382156, 0.1863899, 0.2807856, 0.4878046", \
            "0.1348169, 0.1551973, 0.2037034, 0.2984111, 0.5055665", \
            "0.1671243, 0.1875411, 0.2364714, 0.3317963, 0.5393882", \
            "0.2253795, 0.2459874, 0.2950952, 0.3908357, 0.5989116" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.05547283, 0.07995463, 0.1418779, 0.2664034, 0.540637", \
            "0.05547313, 0.07995005, 0.1418758, 0.2664034, 0.5406372", \
            "0.05554415, 0.07998048, 0.1418795, 0.2664034, 0.5406369", \
            "0.05605434, 0.08021897, 0.1419237, 0.2664056, 0.5406371", \
            "0.06047953, 0.08314156, 0.1432839, 0.2668362, 0.5406401" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ( \
            "0.09154089, 0.1074658, 0.1521312, 0.2888576, 0.5882371", \
            "0.1002945, 0.1163768, 0.1610504, 0.2979689, 0.597462", \
            "0.117692, 0.1340278, 0.1762073, 0.3133924, 0.6130689", \
            "0.1499707, 0.166518, 0.2067931, 0.3416097, 0.6415733", \
            "0.2078199, 0.2246281, 0.272056, 0.4108784, 0.7114109" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.06891006, 0.1108862, 0.2133425, 0.4051642, 0.8156666", \
            "0.06900043, 0.1110539, 0.2135642, 0.4051745, 0.8156669", \
            "0.06823443, 0.1100785, 0.2128158, 0.405148, 0.8156669", \
            "0.07600549, 0.1141088, 0.2117382, 0.4050042, 0.815667", \
            "0.1093091, 0.1473412, 0.2324653, 0.4114218, 0.815663" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.1097442, 0.1299717, 0.1780073, 0.32394, 0.643295", \
            "0.1178931, 0.1382156, 0.1863899, 0.3318287, 0.6513165", \
            "0.1348169, 0.1551973, 0.2037034, 0.3479933, 0.6676857", \
            "0.1671243, 0.1875411, 0.2364714, 0.3807121, 0.7006205", \
            "0.2253795, 0.2459874, 0.3175264, 0.464001, 0.7837433" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.09464253, 0.1388568, 0.2460469, 0.4418311, 0.8651733", \
            "0.09402924, 0.1384007, 0.2458483, 0.4418304, 0.8651736", \
            "0.09323786, 0.137302, 0.2452321, 0.4418283, 0.8651736", \
            "0.1037459, 0.1426175, 0.2447177, 0.4418181, 0.8651735", \
            "0.1539025, 0.1853857, 0.2708149, 0.4460246, 0.8651738" \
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
            "0.08633347, 0.1144965, 0.1834523, 0.3199364, 0.6190447", \
            "0.09194537, 0.1205336, 0.1900299, 0.3268995, 0.6262582", \
            "0.1058153, 0.1345125, 0.2044228, 0.3417714, 0.641534", \
            "0.1364784, 0.1647213, 0.2344792, 0.3720953, 0.6722936", \
            "0.1981518, 0.237046, 0.3127927, 0.449679, 0.7498283" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.08747101, 0.1251603, 0.2185723, 0.4050501, 0.8151787", \
            "0.08733956, 0.1251273, 0.2185866, 0.4050728, 0.8152144", \
            "0.08686347, 0.1249522, 0.2186136, 0.4051398, 0.8153275", \
            "0.09439545, 0.1277894, 0.2184818, 0.4052029, 0.8154451", \
            "0.1392094, 0.1674419, 0.2392635, 0.4073388, 0.8155196" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.06256719, 0.08193377, 0.1295111, 0.2239157, 0.4311268", \
            "0.07116406, 0.09088856, 0.138854, 0.233501, 0.4408533", \
            "0.08641135, 0.1063828, 0.1548174, 0.2498584, 0.4574805", \
            "0.1158306, 0.1365416, 0.1854206, 0.281049, 0.4891403", \
            "0.1695215, 0.1999807, 0.2605723, 0.3589015, 0.5679395" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.05386948, 0.0790405, 0.1415702, 0.2662552, 0.5404483", \
            "0.05388356, 0.07906078, 0.1415806, 0.2662575, 0.54045", \
            "0.05338774, 0.07883939, 0.1415548, 0.2662842, 0.54048", \
            "0.0599772, 0.08230422, 0.1416545, 0.2663011, 0.5405238", \
            "0.09091656, 0.1129618, 0.1625369, 0.2723895, 0.5405465" \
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
            "0.09094549, 0.1062993, 0.1452319, 0.2239291, 0.3978495", \
            "0.100146, 0.1155347, 0.1543748, 0.2329082, 0.4066765", \
            "0.1185103, 0.1341813, 0.1731861, 0.2516466, 0.4252503", \
            "0.1497681, 0.1657803, 0.2051804, 0.2837648, 0.4572595", \
            "0.2025135, 0.2187845, 0.258416, 0.3372899, 0.5108793" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.05203024, 0.07385084, 0.1284347, 0.2376317, 0.477706", \
            "0.05200962, 0.07383992, 0.1284324, 0.2376309, 0.4777058", \
            "0.05201031, 0.07383499, 0.1284327, 0.2376317, 0.477706", \
            "0.05235871, 0.07397111, 0.1284481, 0.2376315, 0.4777062", \
            "0.05290822, 0.07394672, 0.1280555, 0.2373477, 0.4777542" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.1571808, 0.1851813, 0.255943, 0.3990592, 0.7158751", \
            "0.1664038, 0.1946191, 0.2654413, 0.4083912, 0.7249973", \
            "0.1841187, 0.2129273, 0.2843171, 0.4273143, 0.743614", \
            "0.2146015, 0.2441084, 0.3164968, 0.4600702, 0.7763168", \
            "0.2649592, 0.2945966, 0.3683497, 0.5130954, 0.829905" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.1127404, 0.1517616, 0.2486576, 0.4415427, 0.8647263", \
            "0.1127984, 0.1518431, 0.2487854, 0.4417264, 0.8649617", \
            "0.1128156, 0.1518634, 0.2488196, 0.4417825, 0.8650514", \
            "0.1128702, 0.1518894, 0.2488352, 0.4418083, 0.8650959", \
            "0.1101547, 0.1494713, 0.2473008, 0.4419505, 0.8651245" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ( \
            "0.09094549, 0.1144965, 0.1834523, 0.3199364, 0.6190447", \
            "0.100146, 0.1205336, 0.1900299, 0.3268995, 0.6262582", \
            "0.1185103, 0.1345125, 0.2044228, 0.3417714, 0.641534", \
            "0.1497681, 0.1657803, 0.2344792, 0.3720953, 0.6722936", \
            "0.2025135, 0.237046, 0.3127927, 0.449679, 0.7498283" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.08747101, 0.1251603, 0.2185723, 0.4050501, 0.8151787", \
            "0.08733956, 0.1251273, 0.2185866, 0.4050728, 0.8152144", \
            "0.08686347, 0.1249522, 0.2186136, 0.4051398, 0.8153275", \
            "0.09439545, 0.1277894, 0.2184818, 0.4052029, 0.8154451", \
            "0.1392094, 0.1674419, 0.2392635, 0.4073388, 0.8155196" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.1571808, 0.1851813, 0.255943, 0.3990592, 0.7158751", \
            "0.1664038, 0.1946191, 0.2654413, 0.4083912, 0.7249973", \
            "0.1841187, 0.2129273, 0.2843171, 0.4273143, 0.743614", \
            "0.2146015, 0.2441084, 0.3164968, 0.4600702, 0.7763168", \
            "0.2649592, 0.2945966, 0.3683497, 0.5130954, 0.829905" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.1127404, 0.1517616, 0.2486576, 0.4415427, 0.8647263", \
            "0.1127984, 0.1518431, 0.2487854, 0.4417264, 0.8649617", \
            "0.1128156, 0.1518634, 0.2488196, 0.4417825, 0.8650514", \
            "0.1128702, 0.1518894, 0.2488352, 0.4418083, 0.8650959", \
            "0.1101547, 0.1494713, 0.2473008, 0.4419505, 0.8651245" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power (energy_5x5) {
          values ( \
            "0.009061735, 0.009080337, 0.009095153, 0.009098247, 0.008634401", \
            "0.008850147, 0.008882719, 0.008914047, 0.008928027, 0.008474302", \
            "0.008687674, 0.008724344, 0.008767103, 0.008792605, 0.008356909", \
            "0.008620562, 0.008650296, 0.00869498, 0.008730259, 0.008328554", \
            "0.00874297, 0.008754668, 0.008782219, 0.008816634, 0.008481937" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.001429273, 0.001440268, 0.001447706, 0.001444839, 0.001415511", \
            "0.001204321, 0.001229977, 0.001254263, 0.001262744, 0.001240478", \
            "0.001013782, 0.001045973, 0.001083745, 0.00110474, 0.001091668", \
            "0.0009331067, 0.0009573416, 0.0009952382, 0.001024467, 0.001021129", \
            "0.001103629, 0.001101277, 0.001108809, 0.001125551, 0.001124201" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (energy_5x5) {
          values ( \
            "0.00399851, 0.003973263, 0.003910238, 0.00384269, 0.003782012", \
            "0.003842915, 0.003829165, 0.003776347, 0.003708456, 0.003641937", \
            "0.003639773, 0.003646923, 0.003626791, 0.003577447, 0.003514067", \
            "0.003467442, 0.003495514, 0.003515668, 0.003501926, 0.003455614", \
            "0.003467569, 0.00350298, 0.003551213, 0.003578276, 0.003565926" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.009569813, 0.009629861, 0.009664604, 0.009662412, 0.009648926", \
            "0.009407807, 0.009474497, 0.009519306, 0.009520149, 0.009504322", \
            "0.009236994, 0.00930673, 0.009373312, 0.009394534, 0.00938761", \
            "0.009088656, 0.009160779, 0.009255873, 0.009316504, 0.009336611", \
            "0.009105634, 0.009165012, 0.009265971, 0.009361983, 0.009424" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        rise_power (energy_5x5) {
          values ( \
            "0.008574664, 0.008593212, 0.008608695, 0.008613431, 0.008108738", \
            "0.008345497, 0.008383906, 0.008424524, 0.008446808, 0.007959527", \
            "0.008175534, 0.008219657, 0.008279306, 0.008322469, 0.007862166", \
            "0.008115297, 0.008146804, 0.008203977, 0.008260964, 0.007841693", \
            "0.00829876, 0.008300777, 0.008318801, 0.008356675, 0.007996496" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.002029562, 0.002054175, 0.002075105, 0.002086478, 0.002092263", \
            "0.001819431, 0.00186612, 0.00191216, 0.001939765, 0.001955153", \
            "0.001631208, 0.001690338, 0.001761294, 0.001810823, 0.001841344", \
            "0.001533875, 0.001588416, 0.001671802, 0.001744821, 0.001797177", \
            "0.001653623, 0.001683787, 0.001747399, 0.001827633, 0.001905698" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (energy_5x5) {
          values ( \
            "0.005172029, 0.005105797, 0.005021546, 0.004957226, 0.004906662", \
            "0.005073198, 0.005010053, 0.004919276, 0.004842745, 0.004780763", \
            "0.004977163, 0.004935267, 0.004856966, 0.00477491, 0.004700434", \
            "0.004937208, 0.004919583, 0.004870211, 0.004796983, 0.004714018", \
            "0.005057724, 0.005058048, 0.005043992, 0.005001406, 0.004925024" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.008136387, 0.008044625, 0.007907154, 0.007780507, 0.00765719", \
            "0.008028951, 0.00794559, 0.007809235, 0.007672935, 0.00753639", \
            "0.007933515, 0.007874361, 0.00776082, 0.007625287, 0.007474155", \
            "0.007870373, 0.007840039, 0.007767155, 0.007654265, 0.007499716", \
            "0.007936486, 0.007931826, 0.00790617, 0.007840459, 0.007709323" \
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
      capacitance : 0.004453806;
      rise_capacitance : 0.004452028;
      fall_capacitance : 0.004453806;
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
            "0.2425516, 0.2675762, 0.3258668, 0.4389357, 0.6856841", \
            "0.251411, 0.2764399, 0.3347159, 0.4478007, 0.69455", \
            "0.2681748, 0.2931831, 0.3514846, 0.4645546, 0.711291", \
            "0.2977365, 0.3227604, 0.3810461, 0.4941178, 0.7408718", \
            "0.3490835, 0.3741, 0.4323747, 0.5454521, 0.7922194" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.04669116, 0.07727392, 0.154036, 0.3077705, 0.6460985", \
            "0.04669227, 0.07727469, 0.1540355, 0.3077708, 0.6460981", \
            "0.04669447, 0.07727624, 0.1540365, 0.3077707, 0.6460978", \
            "0.04669363, 0.07727553, 0.1540363, 0.3077707, 0.6460978", \
            "0.04669151, 0.07727594, 0.1540383, 0.307772, 0.6460988" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.3242983, 0.3473188, 0.3979581, 0.4939429, 0.7021659", \
            "0.3314902, 0.3545108, 0.4051491, 0.5011341, 0.7093496", \
            "0.3483698, 0.3713881, 0.4220276, 0.518015, 0.7262394", \
            "0.3836347, 0.4066547, 0.4572924, 0.5532816, 0.761501", \
            "0.4625994, 0.4856312, 0.5362595, 0.632255, 0.8404931" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.04426736, 0.06839918, 0.1296774, 0.2538475, 0.5280864", \
            "0.04426393, 0.06839818, 0.1296768, 0.2538475, 0.5280865", \
            "0.04426656, 0.06839897, 0.1296772, 0.2538473, 0.5280862", \
            "0.04426504, 0.06839936, 0.1296772, 0.2538475, 0.5280865", \
            "0.04426998, 0.06840272, 0.1296774, 0.2538466, 0.5280861" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          values ( \
            "0.01170353, 0.01181096, 0.01190555, 0.0119462, 0.01181054", \
            "0.01156076, 0.01166818, 0.01176191, 0.01180342, 0.01166962", \
            "0.0113234, 0.01142974, 0.01152486, 0.01156561, 0.01143497", \
            "0.01111051, 0.0112176, 0.01131175, 0.01135247, 0.01123258", \
            "0.0110217, 0.01112835, 0.01122195, 0.01126298, 0.01117481" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.01603225, 0.01615574, 0.01627055, 0.01632688, 0.01634985", \
            "0.01581404, 0.01593742, 0.01605233, 0.01610856, 0.0161312", \
            "0.01564572, 0.0157691, 0.01588391, 0.01594035, 0.01596343", \
            "0.01549584, 0.01561923, 0.01573403, 0.01579058, 0.01581356", \
            "0.01542979, 0.01555393, 0.01566777, 0.01572484, 0.01574883" \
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
