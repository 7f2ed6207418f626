/* Hand-written typical-corner library for tests/test_specify.py. */
library ("mesa_specify_tt") {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  capacitive_load_unit (1, pf) ;
  lu_table_template ("delay_5x3") {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.0100, 0.0500, 0.1500, 0.4000, 1.2000") ;
    index_2 ("0.0005, 0.0040, 0.0200") ;
  }
  lu_table_template ("constraint_3x3") {
    variable_1 : related_pin_transition ;
    variable_2 : constrained_pin_transition ;
    index_1 ("0.0100, 0.2000, 1.0000") ;
    index_2 ("0.0100, 0.2000, 1.0000") ;
  }
  lu_table_template ("width_3") {
    variable_1 : related_pin_transition ;
    index_1 ("0.0100, 0.2000, 1.0000") ;
  }
  lu_table_template ("width_4") {
    variable_1 : related_pin_transition ;
    index_1 ("0.0100, 0.1000, 0.5000, 1.5000") ;
  }

  cell ("case_mux2i") {
    area : 12.5 ;
    pin ("A0") {
      direction : input ;
      capacitance : 0.0021 ;
    }
    pin ("A1") {
      direction : input ;
      capacitance : 0.0021 ;
    }
    pin ("S") {
      direction : input ;
      capacitance : 0.0021 ;
    }
    pin ("Y") {
      direction : output ;
      function : "!((A0&!S) | (A1&S))" ;
      /* A0 to Y is split on A1 */
      timing () {
        related_pin : "A0" ;
        timing_type : combinational ;
        timing_sense : negative_unate ;
        when : "!A1&!S" ;
        cell_rise ("delay_5x3") {
          index_1 ("0.0100, 0.0500, 0.1500, 0.4000, 1.2000");
          index_2 ("0.0005, 0.0040, 0.0200");
          values ("0.0810, 0.1228, 0.1647", \
                  "0.1045, 0.1463, 0.1882", \
                  "0.1280, 0.1698, 0.2116", \
                  "0.1515, 0.1933, 0.2351", \
                  "0.1750, 0.2168, 0.2586");
        }
        cell_fall ("delay_5x3") {
          index_1 ("0.0100, 0.0500, 0.1500, 0.4000, 1.2000");
          index_2 ("0.0005, 0.0040, 0.0200");
          values ("0.0520, 0.0843, 0.1167", \
                  "0.0697, 0.1020, 0.1343", \
                  "0.0874, 0.1197, 0.1520", \
                  "0.1051, 0.1374, 0.1697", \
                  "0.1228, 0.1551, 0.1874");
        }
      }
      timing () {
        related_pin : "A0" ;
        timing_type : combinational ;
        timing_sense : negative_unate ;
        when : "A1&!S" ;
        cell_rise ("delay_5x3") {
          index_1 ("0.0100, 0.0500, 0.1500, 0.4000, 1.2000");
          index_2 ("0.0005, 0.0040, 0.0200");
          values ("0.0640, 0.1050, 0.1461", \
                  "0.0873, 0.1283, 0.1694", \
                  "0.1106, 0.1516, 0.1926", \
                  "0.1339, 0.1749, 0.2159", \
                  "0.1572, 0.1982, 0.2392");
        }
        cell_fall ("delay_5x3") {
          index_1 ("0.0100, 0.0500, 0.1500, 0.4000, 1.2000");
          index_2 ("0.0005, 0.0040, 0.0200");
          values ("0.0670, 0.1008, 0.1347", \
                  "0.0855, 0.1193, 0.1532", \
                  "0.1040, 0.1378, 0.1716", \
                  "0.1225, 0.1563, 0.1901", \
                  "0.1410, 0.1748, 0.2086");
        }
      }
      timing () {
        related_pin : "A1" ;
        timing_sense : negative_unate ;
        cell_rise ("delay_5x3") {
          index_1 ("0.0100, 0.0500, 0.1500, 0.4000, 1.2000");
          index_2 ("0.0005, 0.0040, 0.0200");
          values ("0.0910, 0.1349, 0.1789", \
                  "0.1157, 0.1596, 0.2036", \
                  "0.1404, 0.1843, 0.2282", \
                  "0.1651, 0.2090, 0.2529", \
                  "0.1898, 0.2337, 0.2776");
        }
        cell_fall ("delay_5x3") {
          index_1 ("0.0100, 0.0500, 0.1500, 0.4000, 1.2000");
          index_2 ("0.0005, 0.0040, 0.0200");
          values ("0.0580, 0.0892, 0.1205", \
                  "0.0752, 0.1064, 0.1377", \
                  "0.0924, 0.1236, 0.1548", \
                  "0.1096, 0.1408, 0.1720", \
                  "0.1268, 0.1580, 0.1892");
        }
      }
      timing () {
        related_pin : "S" ;
        timing_type : combinational ;
        timing_sense : non_unate ;
        cell_rise ("delay_5x3") {
          index_1 ("0.0100, 0.0500, 0.1500, 0.4000, 1.2000");
          index_2 ("0.0005, 0.0040, 0.0200");
          values ("0.1210, 0.1662, 0.2115", \
                  "0.1476, 0.1928, 0.2381", \
                  "0.1742, 0.2194, 0.2646", \
                  "0.2008, 0.2460, 0.2912", \
                  "0.2274, 0.2726, 0.3178");
        }
        cell_fall ("delay_5x3") {
          index_1 ("0.0100, 0.0500, 0.1500, 0.4000, 1.2000");
          index_2 ("0.0005, 0.0040, 0.0200");
          values ("0.0970, 0.1317, 0.1665", \
                  "0.1165, 0.1512, 0.1860", \
                  "0.1360, 0.1707, 0.2054", \
                  "0.1555, 0.1902, 0.2249", \
                  "0.1750, 0.2097, 0.2444");
        }
        rise_transition ("delay_5x3") {
          index_1 ("0.0100, 0.0500, 0.1500, 0.4000, 1.2000");
          index_2 ("0.0005, 0.0040, 0.0200");
          values ("0.0210, 0.0823, 0.1437", \
                  "0.0515, 0.1128, 0.1741", \
                  "0.0820, 0.1433, 0.2046", \
                  "0.1125, 0.1738, 0.2351", \
                  "0.1430, 0.2043, 0.2656");
        }
      }
    }
  }

  cell ("case_div2") {
    area : 12.5 ;
    pin ("CLK") {
      direction : input ;
      capacitance : 0.0021 ;
      clock : true ;
      min_period : 0.8125 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : min_pulse_width ;
        rise_constraint ("width_4") {
          index_1 ("0.0100, 0.1000, 0.5000, 1.5000");
          values ("0.1831, 0.2046, 0.2265, 0.2489");
        }
        fall_constraint ("width_4") {
          index_1 ("0.0100, 0.1000, 0.5000, 1.5000");
          values ("0.1627, 0.1826, 0.2029, 0.2237");
        }
      }
    }
    pin ("RESET_B") {
      direction : input ;
      capacitance : 0.0021 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : recovery_rising ;
        rise_constraint ("constraint_3x3") {
          values ("0.1173, 0.0960, 0.0748", \
                  "0.1519, 0.1306, 0.1093", \
                  "0.1865, 0.1652, 0.1439");
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : removal_rising ;
        rise_constraint ("constraint_3x3") {
          index_1 ("0.0100, 0.2000, 1.0000");
          index_2 ("0.0100, 0.2000, 1.0000");
          values ("0.0466, 0.0758, 0.1051", \
                  "0.0283, 0.0575, 0.0868", \
                  "0.0100, 0.0392, 0.0684");
        }
      }
      timing () {
        related_pin : "RESET_B" ;
        timing_type : min_pulse_width ;
        fall_constraint ("width_3") {
          index_1 ("0.0100, 0.2000, 1.0000");
          values ("0.2419, 0.2685, 0.2955");
        }
      }
    }
    pin ("Q") {
      direction : output ;
      function : "IQ" ;
      timing () {
        related_pin : "CLK" ;
        timing_type : rising_edge ;
        timing_sense : non_unate ;
        cell_rise ("delay_5x3") {
          index_1 ("0.0100, 0.0500, 0.1500, 0.4000, 1.2000");
          index_2 ("0.0005, 0.0040, 0.0200");
          values ("0.2231, 0.2765, 0.3300", \
                  "0.2519, 0.3053, 0.3587", \
                  "0.2807, 0.3341, 0.3875", \
                  "0.3095, 0.3629, 0.4163", \
                  "0.3383, 0.3917, 0.4451");
        }
        cell_fall ("delay_5x3") {
          index_1 ("0.0100, 0.0500, 0.1500, 0.4000, 1.2000");
          index_2 ("0.0005, 0.0040, 0.0200");
          values ("0.2467, 0.2929, 0.3392", \
                  "0.2734, 0.3196, 0.3659", \
                  "0.3001, 0.3463, 0.3925", \
                  "0.3268, 0.3730, 0.4192", \
                  "0.3535, 0.3997, 0.4459");
        }
      }
      timing () {
        related_pin : "RESET_B" ;
        timing_type : clear ;
        timing_sense : positive_unate ;
        cell_fall ("delay_5x3") {
          index_1 ("0.0100, 0.0500, 0.1500, 0.4000, 1.2000");
          index_2 ("0.0005, 0.0040, 0.0200");
          values ("0.1912, 0.2390, 0.2869", \
                  "0.2134, 0.2612, 0.3090", \
                  "0.2356, 0.2834, 0.3312", \
                  "0.2578, 0.3056, 0.3534", \
                  "0.2800, 0.3278, 0.3756");
        }
      }
    }
  }

  cell ("case_dfn") {
    area : 12.5 ;
    pin ("CLK_N") {
      direction : input ;
      capacitance : 0.0021 ;
      clock : true ;
    }
    pin ("D") {
      direction : input ;
      capacitance : 0.0021 ;
      timing () {
        related_pin : "CLK_N" ;
        timing_type : setup_falling ;
        rise_constraint ("constraint_3x3") {
          index_1 ("0.0100, 0.2000, 1.0000");
          index_2 ("0.0100, 0.2000, 1.0000");
          values ("0.0731, 0.0918, 0.1106", \
                  "0.1147, 0.1334, 0.1522", \
                  "0.1563, 0.1750, 0.1937");
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.0100, 0.2000, 1.0000");
          index_2 ("0.0100, 0.2000, 1.0000");
          values ("0.1084, 0.1308, 0.1533", \
                  "0.1465, 0.1689, 0.1914", \
                  "0.1846, 0.2070, 0.2294");
        }
      }
      timing () {
        related_pin : "CLK_N" ;
        timing_type : hold_falling ;
        rise_constraint ("constraint_3x3") {
          index_1 ("0.0100, 0.2000, 1.0000");
          index_2 ("0.0100, 0.2000, 1.0000");
          values ("-0.0352, -0.0622, -0.0891", \
                  "-0.0187, -0.0457, -0.0727", \
                  "-0.0022, -0.0292, -0.0562");
        }
      }
    }
    pin ("Q") {
      direction : output ;
      timing () {
        related_pin : "CLK_N" ;
        timing_type : falling_edge ;
        timing_sense : non_unate ;
        cell_rise ("delay_5x3") {
          index_1 ("0.0100, 0.0500, 0.1500, 0.4000, 1.2000");
          index_2 ("0.0005, 0.0040, 0.0200");
          values ("0.2614, 0.3134, 0.3655", \
                  "0.2895, 0.3415, 0.3936", \
                  "0.3176, 0.3696, 0.4216", \
                  "0.3457, 0.3977, 0.4497", \
                  "0.3738, 0.4258, 0.4778");
        }
        cell_fall ("delay_5x3") {
          index_1 ("0.0100, 0.0500, 0.1500, 0.4000, 1.2000");
          index_2 ("0.0005, 0.0040, 0.0200");
          values ("0.2853, 0.3302, 0.3752", \
                  "0.3116, 0.3565, 0.4014", \
                  "0.3379, 0.3828, 0.4277", \
                  "0.3642, 0.4091, 0.4540", \
                  "0.3905, 0.4354, 0.4803");
        }
      }
    }
  }

  cell ("case_tap") {
    area : 1.25 ;
    pg_pin ("VPWR") {
      pg_type : primary_power ;
    }
    pg_pin ("VGND") {
      pg_type : primary_ground ;
    }
  }
}
