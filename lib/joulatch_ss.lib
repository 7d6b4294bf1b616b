/* joulatch_ss: joulatch cells at corner ss (0.6 V, -40 C, RC max).
   Written by: tclsh flow/writers.tcl liberty ss.  Read from:
     dffdk_1: LEF SIZE 14.880 x 3.330 from build/dffdk_1/dffdk_1.lef
     dffdk_1: build/dffdk_1/char_ss.dict of 2026-12-18 20:54 UTC, made by 'tclsh flow/char.tcl dffdk_1 ss' on dffdk_1.pex_ss.spice; power from build/dffdk_1/energy_ss.dict of 2026-12-18 20:56 UTC, made by 'tclsh flow/energy.tcl dffdk_1 ss'
     dffpg_1: LEF SIZE 9.600 x 3.330 from build/dffpg_1/dffpg_1.lef
     dffpg_1: build/dffpg_1/char_ss.dict of 2026-12-18 20:53 UTC, made by 'tclsh flow/char.tcl dffpg_1 ss' on dffpg_1.pex_ss.spice; power from build/dffpg_1/energy_ss.dict of 2026-12-18 20:55 UTC, made by 'tclsh flow/energy.tcl dffpg_1 ss'
     fill_1: LEF SIZE 0.480 x 3.330 from build/fill_1/fill_1.lef
     pterf_1: LEF SIZE 10.080 x 3.330 from build/pterf_1/pterf_1.lef
     pterf_1: build/pterf_1/char_ss.dict of 2026-12-18 20:52 UTC, made by 'tclsh flow/char.tcl pterf_1 ss' on pterf_1.pex_ss.spice; power from build/pterf_1/energy_ss.dict of 2026-12-18 20:53 UTC, made by 'tclsh flow/energy.tcl pterf_1 ss'
     tap_1: LEF SIZE 0.960 x 3.330 from build/tap_1/tap_1.lef
   Thresholds: delays at 50 %, transitions 20-80 % of supply. */
library ("joulatch_ss") {
  technology ("cmos") ;
  delay_model : "table_lookup" ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1mA" ;
  leakage_power_unit : "1nW" ;
  pulling_resistance_unit : "1kohm" ;
  capacitive_load_unit (1, "pf") ;
  input_threshold_pct_rise : 50 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_rise : 50 ;
  output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_rise : 20 ;
  slew_lower_threshold_pct_fall : 20 ;
  slew_upper_threshold_pct_rise : 80 ;
  slew_upper_threshold_pct_fall : 80 ;
  slew_derate_from_library : 1 ;
  nom_process : 1 ;
  nom_temperature : -40 ;
  nom_voltage : 0.6 ;
  default_operating_conditions : "ss" ;
  operating_conditions ("ss") {
    process : 1 ;
    temperature : -40 ;
    voltage : 0.6 ;
    tree_type : "balanced_tree" ;
  }
  voltage_map ("VPWR", 0.6) ;
  voltage_map ("VGND", 0) ;
  voltage_map ("VPB", 0.6) ;
  voltage_map ("VNB", 0) ;
  lu_table_template ("delay_3x3") {
    variable_1 : "input_net_transition" ;
    variable_2 : "total_output_net_capacitance" ;
    index_1 ("40.96, 102.4, 204.8") ;
    index_2 ("0.001, 0.003, 0.009") ;
  }
  lu_table_template ("constraint_3x3") {
    variable_1 : "related_pin_transition" ;
    variable_2 : "constrained_pin_transition" ;
    index_1 ("40.96, 102.4, 204.8") ;
    index_2 ("1, 5, 15") ;
  }
  power_lut_template ("power_3") {
    variable_1 : "input_transition_time" ;
    index_1 ("40.96, 102.4, 204.8") ;
  }
  lu_table_template ("delay_4x3") {
    variable_1 : "input_net_transition" ;
    variable_2 : "total_output_net_capacitance" ;
    index_1 ("1, 10, 40, 100") ;
    index_2 ("0.001, 0.003, 0.009") ;
  }
  lu_table_template ("constraint_4x3") {
    variable_1 : "related_pin_transition" ;
    variable_2 : "constrained_pin_transition" ;
    index_1 ("1, 10, 40, 100") ;
    index_2 ("1, 5, 15") ;
  }
  power_lut_template ("power_4") {
    variable_1 : "input_transition_time" ;
    index_1 ("1, 10, 40, 100") ;
  }
  cell ("dffdk_1") {
    area : 49.5504 ;
    leakage_power () {
      value : 0.01541614 ;
      when : "!CLK&!D&!Q" ;
    }
    leakage_power () {
      value : 0.01612894 ;
      when : "!CLK&D&Q" ;
    }
    leakage_power () {
      value : 0.006871964 ;
      when : "CLK&!D&!Q" ;
    }
    leakage_power () {
      value : 0.007347598 ;
      when : "CLK&D&Q" ;
    }
    cell_leakage_power : 0.01144116 ;
    ff ("IQ", "IQN") {
      clocked_on : "CLK" ;
      next_state : "D" ;
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power" ;
      voltage_name : "VPWR" ;
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground" ;
      voltage_name : "VGND" ;
    }
    pg_pin ("VPB") {
      pg_type : "nwell" ;
      voltage_name : "VPB" ;
    }
    pg_pin ("VNB") {
      pg_type : "pwell" ;
      voltage_name : "VNB" ;
    }
    pin ("D") {
      direction : "input" ;
      capacitance : 0.00517222 ;
      max_transition : 15 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
      timing () {
        related_pin : "CLK" ;
        timing_type : "setup_rising" ;
        rise_constraint ("constraint_3x3") {
          index_1 ("40.96, 102.4, 204.8") ;
          index_2 ("1, 5, 15") ;
          values ("21.6406, 26.5625, 35", \
                  "-70.7031, -68.9453, -61.9141", \
                  "-127.344, -127.344, -120.313") ;
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("40.96, 102.4, 204.8") ;
          index_2 ("1, 5, 15") ;
          values ("23.75, 23.0469, 20.9375", \
                  "-68.9453, -68.9453, -63.6719", \
                  "-127.344, -130.859, -130.859") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : "hold_rising" ;
        rise_constraint ("constraint_3x3") {
          index_1 ("40.96, 102.4, 204.8") ;
          index_2 ("1, 5, 15") ;
          values ("68.3594, 64.2578, 57.2266", \
                  "113.77, 110.84, 103.516", \
                  "183.594, 180.664, 174.805") ;
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("40.96, 102.4, 204.8") ;
          index_2 ("1, 5, 15") ;
          values ("70.1172, 73.0469, 80.0781", \
                  "116.699, 119.629, 126.953", \
                  "186.523, 189.453, 198.242") ;
        }
      }
    }
    pin ("CLK") {
      direction : "input" ;
      clock : true ;
      capacitance : 0.00927277 ;
      max_transition : 204.8 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
      internal_power () {
        when : "!D&!Q" ;
        rise_power ("power_3") {
          index_1 ("40.96, 102.4, 204.8") ;
          values ("0.002138932, 0.003436314, 0.004331848") ;
        }
        fall_power ("power_3") {
          index_1 ("40.96, 102.4, 204.8") ;
          values ("0.004831742, 0.003956964, 0.003037988") ;
        }
      }
      internal_power () {
        when : "D&Q" ;
        rise_power ("power_3") {
          index_1 ("40.96, 102.4, 204.8") ;
          values ("0.00210996, 0.003232145, 0.004265561") ;
        }
        fall_power ("power_3") {
          index_1 ("40.96, 102.4, 204.8") ;
          values ("0.00486266, 0.004238355, 0.003178911") ;
        }
      }
    }
    pin ("Q") {
      direction : "output" ;
      function : "IQ" ;
      max_capacitance : 0.009 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
      internal_power () {
        related_pin : "CLK" ;
        rise_power ("power_3") {
          index_1 ("40.96, 102.4, 204.8") ;
          values ("0.003473363, 0.003238207, 0.003253753") ;
        }
        fall_power ("power_3") {
          index_1 ("40.96, 102.4, 204.8") ;
          values ("0.003794303, 0.004141267, 0.004082053") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : "rising_edge" ;
        timing_sense : "non_unate" ;
        cell_rise ("delay_3x3") {
          index_1 ("40.96, 102.4, 204.8") ;
          index_2 ("0.001, 0.003, 0.009") ;
          values ("106.8, 108.434, 113.201", \
                  "145.931, 147.56, 152.325", \
                  "218.097, 219.723, 224.482") ;
        }
        rise_transition ("delay_3x3") {
          index_1 ("40.96, 102.4, 204.8") ;
          index_2 ("0.001, 0.003, 0.009") ;
          values ("3.3917, 5.5707, 12.3275", \
                  "3.366, 5.5526, 12.3204", \
                  "3.395, 5.566, 12.323") ;
        }
        cell_fall ("delay_3x3") {
          index_1 ("40.96, 102.4, 204.8") ;
          index_2 ("0.001, 0.003, 0.009") ;
          values ("124.217, 126.198, 130.819", \
                  "164.1, 166.078, 170.701", \
                  "235.99, 237.971, 242.594") ;
        }
        fall_transition ("delay_3x3") {
          index_1 ("40.96, 102.4, 204.8") ;
          index_2 ("0.001, 0.003, 0.009") ;
          values ("4.3487, 5.898, 10.2911", \
                  "4.346, 5.894, 10.292", \
                  "4.36, 5.91, 10.296") ;
        }
      }
    }
  }
  cell ("dffpg_1") {
    area : 31.968 ;
    leakage_power () {
      value : 0.00551772 ;
      when : "!CLK&!D&!Q" ;
    }
    leakage_power () {
      value : 0.00551658 ;
      when : "!CLK&D&Q" ;
    }
    leakage_power () {
      value : 0.005558025 ;
      when : "CLK&!D&!Q" ;
    }
    leakage_power () {
      value : 0.005558634 ;
      when : "CLK&D&Q" ;
    }
    cell_leakage_power : 0.00553774 ;
    ff ("IQ", "IQN") {
      clocked_on : "CLK" ;
      next_state : "D" ;
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power" ;
      voltage_name : "VPWR" ;
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground" ;
      voltage_name : "VGND" ;
    }
    pg_pin ("VPB") {
      pg_type : "nwell" ;
      voltage_name : "VPB" ;
    }
    pg_pin ("VNB") {
      pg_type : "pwell" ;
      voltage_name : "VNB" ;
    }
    pin ("D") {
      direction : "input" ;
      capacitance : 0.0031023 ;
      max_transition : 15 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
      timing () {
        related_pin : "CLK" ;
        timing_type : "setup_rising" ;
        rise_constraint ("constraint_4x3") {
          index_1 ("1, 10, 40, 100") ;
          index_2 ("1, 5, 15") ;
          values ("27.3438, 30.8594, 37.8906", \
                  "20.3125, 23.8281, 30.8594", \
                  "6.25, 9.76562, 16.7969", \
                  "-28.9063, -25.3906, -18.3594") ;
        }
        fall_constraint ("constraint_4x3") {
          index_1 ("1, 10, 40, 100") ;
          index_2 ("1, 5, 15") ;
          values ("27.3438, 27.3438, 34.375", \
                  "27.3438, 30.8594, 37.8906", \
                  "44.9219, 48.4375, 55.4687", \
                  "76.5625, 80.0781, 87.1094") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : "hold_rising" ;
        rise_constraint ("constraint_4x3") {
          index_1 ("1, 10, 40, 100") ;
          index_2 ("1, 5, 15") ;
          values ("-0.976562, -3.90625, -12.6953", \
                  "1.95312, -0.976562, -6.83594", \
                  "22.4609, 19.5312, 10.7422", \
                  "51.7578, 48.8281, 42.9687") ;
        }
        fall_constraint ("constraint_4x3") {
          index_1 ("1, 10, 40, 100") ;
          index_2 ("1, 5, 15") ;
          values ("-3.90625, -6.83594, -12.6953", \
                  "-6.83594, -9.76562, -15.625", \
                  "-9.76562, -12.6953, -18.5547", \
                  "-41.9922, -44.9219, -50.7812") ;
        }
      }
    }
    pin ("CLK") {
      direction : "input" ;
      clock : true ;
      capacitance : 0.00955403 ;
      max_transition : 100 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
      internal_power () {
        when : "!D&!Q" ;
        rise_power ("power_4") {
          index_1 ("1, 10, 40, 100") ;
          values ("0.001432019, 0.001239972, 0.001203959, 0.001136022") ;
        }
        fall_power ("power_4") {
          index_1 ("1, 10, 40, 100") ;
          values ("0.001283586, 0.001113852, 0.001003009, 0.001000572") ;
        }
      }
      internal_power () {
        when : "D&Q" ;
        rise_power ("power_4") {
          index_1 ("1, 10, 40, 100") ;
          values ("0.001537482, 0.001348216, 0.001311829, 0.001241536") ;
        }
        fall_power ("power_4") {
          index_1 ("1, 10, 40, 100") ;
          values ("0.001180006, 0.001006059, 0.0008950991, 0.0008953658") ;
        }
      }
    }
    pin ("Q") {
      direction : "output" ;
      function : "IQ" ;
      max_capacitance : 0.009 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
      internal_power () {
        related_pin : "CLK" ;
        rise_power ("power_4") {
          index_1 ("1, 10, 40, 100") ;
          values ("0.005133827, 0.005230387, 0.005303927, 0.005367047") ;
        }
        fall_power ("power_4") {
          index_1 ("1, 10, 40, 100") ;
          values ("0.004571687, 0.004513047, 0.004483047, 0.004457007") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : "rising_edge" ;
        timing_sense : "non_unate" ;
        cell_rise ("delay_4x3") {
          index_1 ("1, 10, 40, 100") ;
          index_2 ("0.001, 0.003, 0.009") ;
          values ("41.911, 43.017, 45.762", \
                  "48.581, 49.686, 52.431", \
                  "70.478, 71.584, 74.329", \
                  "114.033, 115.139, 117.884") ;
        }
        rise_transition ("delay_4x3") {
          index_1 ("1, 10, 40, 100") ;
          index_2 ("0.001, 0.003, 0.009") ;
          values ("3.049, 4.07, 7.472", \
                  "3.035, 4.078, 7.466", \
                  "3.045, 4.071, 7.47", \
                  "3.041, 4.075, 7.468") ;
        }
        cell_fall ("delay_4x3") {
          index_1 ("1, 10, 40, 100") ;
          index_2 ("0.001, 0.003, 0.009") ;
          values ("27.771, 29.797, 34.82", \
                  "34.274, 36.3, 41.324", \
                  "55.418, 57.444, 62.467", \
                  "97.251, 99.276, 104.298") ;
        }
        fall_transition ("delay_4x3") {
          index_1 ("1, 10, 40, 100") ;
          index_2 ("0.001, 0.003, 0.009") ;
          values ("4.464, 6.395, 11.701", \
                  "4.463, 6.394, 11.701", \
                  "4.462, 6.392, 11.702", \
                  "4.465, 6.394, 11.7") ;
        }
      }
    }
  }
  cell ("fill_1") {
    area : 1.5984 ;
    dont_touch : true ;
    dont_use : true ;
    pg_pin ("VPWR") {
      pg_type : "primary_power" ;
      voltage_name : "VPWR" ;
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground" ;
      voltage_name : "VGND" ;
    }
    pg_pin ("VPB") {
      pg_type : "nwell" ;
      voltage_name : "VPB" ;
    }
    pg_pin ("VNB") {
      pg_type : "pwell" ;
      voltage_name : "VNB" ;
    }
  }
  cell ("pterf_1") {
    area : 33.5664 ;
    leakage_power () {
      value : 0.00519836 ;
      when : "!PCLK&!D&!Q" ;
    }
    leakage_power () {
      value : 0.00616526 ;
      when : "!PCLK&D&Q" ;
    }
    leakage_power () {
      value : 0.002979664 ;
      when : "PCLK&!D&!Q" ;
    }
    leakage_power () {
      value : 0.003018196 ;
      when : "PCLK&D&Q" ;
    }
    cell_leakage_power : 0.00434037 ;
    ff ("IQ", "IQN") {
      clocked_on : "PCLK" ;
      next_state : "D" ;
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power" ;
      voltage_name : "VPWR" ;
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground" ;
      voltage_name : "VGND" ;
    }
    pg_pin ("VPB") {
      pg_type : "nwell" ;
      voltage_name : "VPB" ;
    }
    pg_pin ("VNB") {
      pg_type : "pwell" ;
      voltage_name : "VNB" ;
    }
    pin ("D") {
      direction : "input" ;
      capacitance : 0.00590383 ;
      max_transition : 15 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
      timing () {
        related_pin : "PCLK" ;
        timing_type : "setup_rising" ;
        rise_constraint ("constraint_3x3") {
          index_1 ("40.96, 102.4, 204.8") ;
          index_2 ("1, 5, 15") ;
          values ("-23.3594, -20.5469, -13.5156", \
                  "-70.7031, -67.1875, -60.1563", \
                  "-141.406, -137.891, -130.859") ;
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("40.96, 102.4, 204.8") ;
          index_2 ("1, 5, 15") ;
          values ("-12.1094, -10.7031, -5.07812", \
                  "-56.6406, -54.8828, -51.3672", \
                  "-123.828, -123.828, -120.313") ;
        }
      }
      timing () {
        related_pin : "PCLK" ;
        timing_type : "hold_rising" ;
        rise_constraint ("constraint_3x3") {
          index_1 ("40.96, 102.4, 204.8") ;
          index_2 ("1, 5, 15") ;
          values ("48.4375, 45.5078, 39.0625", \
                  "96.1914, 93.2617, 85.9375", \
                  "303.711, 230.469, 204.102") ;
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("40.96, 102.4, 204.8") ;
          index_2 ("1, 5, 15") ;
          values ("43.75, 39.6484, 37.3047", \
                  "94.7266, 90.332, 83.0078", \
                  "195.312, 209.961, 294.922") ;
        }
      }
    }
    pin ("PCLK") {
      direction : "input" ;
      clock : true ;
      capacitance : 0.0097658 ;
      max_transition : 204.8 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
      internal_power () {
        when : "!D&!Q" ;
        rise_power ("power_3") {
          index_1 ("40.96, 102.4, 204.8") ;
          values ("0.0006245311, 0.0006715071, 0.0006927625") ;
        }
        fall_power ("power_3") {
          index_1 ("40.96, 102.4, 204.8") ;
          values ("-0.0003394772, -0.0004164683, -0.0004633365") ;
        }
      }
      internal_power () {
        when : "D&Q" ;
        rise_power ("power_3") {
          index_1 ("40.96, 102.4, 204.8") ;
          values ("0.0006622208, 0.0007190277, 0.0007424168") ;
        }
        fall_power ("power_3") {
          index_1 ("40.96, 102.4, 204.8") ;
          values ("-0.0003308202, -0.0004193919, -0.0004713182") ;
        }
      }
    }
    pin ("Q") {
      direction : "output" ;
      function : "IQ" ;
      max_capacitance : 0.009 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
      internal_power () {
        related_pin : "PCLK" ;
        rise_power ("power_3") {
          index_1 ("40.96, 102.4, 204.8") ;
          values ("0.00528246, 0.005019374, 0.004806974") ;
        }
        fall_power ("power_3") {
          index_1 ("40.96, 102.4, 204.8") ;
          values ("0.006066261, 0.00583426, 0.005636852") ;
        }
      }
      timing () {
        related_pin : "PCLK" ;
        timing_type : "rising_edge" ;
        timing_sense : "non_unate" ;
        cell_rise ("delay_3x3") {
          index_1 ("40.96, 102.4, 204.8") ;
          index_2 ("0.001, 0.003, 0.009") ;
          values ("59.8989, 61.5367, 66.2673", \
                  "109.216, 110.864, 115.594", \
                  "183.557, 185.343, 190.127") ;
        }
        rise_transition ("delay_3x3") {
          index_1 ("40.96, 102.4, 204.8") ;
          index_2 ("0.001, 0.003, 0.009") ;
          values ("3.2801, 5.4274, 12.1722", \
                  "3.3864, 5.4795, 12.1505", \
                  "4.024, 5.917, 12.339") ;
        }
        cell_fall ("delay_3x3") {
          index_1 ("40.96, 102.4, 204.8") ;
          index_2 ("0.001, 0.003, 0.009") ;
          values ("94.3707, 97.2566, 103.288", \
                  "141.666, 144.547, 150.573", \
                  "211.118, 214.002, 220.031") ;
        }
        fall_transition ("delay_3x3") {
          index_1 ("40.96, 102.4, 204.8") ;
          index_2 ("0.001, 0.003, 0.009") ;
          values ("6.4301, 8.2413, 12.7703", \
                  "6.422, 8.233, 12.764", \
                  "6.438, 8.251, 12.776") ;
        }
      }
    }
  }
  cell ("tap_1") {
    area : 3.1968 ;
    dont_touch : true ;
    dont_use : true ;
    pg_pin ("VPWR") {
      pg_type : "primary_power" ;
      voltage_name : "VPWR" ;
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground" ;
      voltage_name : "VGND" ;
    }
  }
}
