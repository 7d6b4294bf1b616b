/* joulatch_tt: joulatch cells at corner tt (0.5 V, 25 C, RC nom).
   Written by: tclsh flow/writers.tcl liberty tt.  Read from:
     dffdk_1: LEF SIZE 14.880 x 3.330 from build/dffdk_1/dffdk_1.lef
     dffdk_1: build/dffdk_1/char_tt.dict of 2026-12-18 20:55 UTC, made by 'tclsh flow/char.tcl dffdk_1 tt' on dffdk_1.pex_tt.spice; power from build/dffdk_1/energy_tt.dict of 2026-12-18 20:57 UTC, made by 'tclsh flow/energy.tcl dffdk_1 tt'
     dffpg_1: LEF SIZE 9.600 x 3.330 from build/dffpg_1/dffpg_1.lef
     dffpg_1: build/dffpg_1/char_tt.dict of 2026-12-18 20:53 UTC, made by 'tclsh flow/char.tcl dffpg_1 tt' on dffpg_1.pex_tt.spice; power from build/dffpg_1/energy_tt.dict of 2026-12-18 20:55 UTC, made by 'tclsh flow/energy.tcl dffpg_1 tt'
     fill_1: LEF SIZE 0.480 x 3.330 from build/fill_1/fill_1.lef
     pterf_1: LEF SIZE 10.080 x 3.330 from build/pterf_1/pterf_1.lef
     pterf_1: build/pterf_1/char_tt.dict of 2026-12-18 20:52 UTC, made by 'tclsh flow/char.tcl pterf_1 tt' on pterf_1.pex_tt.spice; power from build/pterf_1/energy_tt.dict of 2026-12-18 20:53 UTC, made by 'tclsh flow/energy.tcl pterf_1 tt'
     tap_1: LEF SIZE 0.960 x 3.330 from build/tap_1/tap_1.lef
   Thresholds: delays at 50 %, transitions 20-80 % of supply. */
library ("joulatch_tt") {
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
  nom_temperature : 25 ;
  nom_voltage : 0.5 ;
  default_operating_conditions : "tt" ;
  operating_conditions ("tt") {
    process : 1 ;
    temperature : 25 ;
    voltage : 0.5 ;
    tree_type : "balanced_tree" ;
  }
  voltage_map ("VPWR", 0.5) ;
  voltage_map ("VGND", 0) ;
  voltage_map ("VPB", 0.5) ;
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
      value : 2.1305 ;
      when : "!CLK&!D&!Q" ;
    }
    leakage_power () {
      value : 2.13128 ;
      when : "!CLK&D&Q" ;
    }
    leakage_power () {
      value : 1.752902 ;
      when : "CLK&!D&!Q" ;
    }
    leakage_power () {
      value : 1.752929 ;
      when : "CLK&D&Q" ;
    }
    cell_leakage_power : 1.941903 ;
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
      capacitance : 0.00464888 ;
      max_transition : 15 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
      timing () {
        related_pin : "CLK" ;
        timing_type : "setup_rising" ;
        rise_constraint ("constraint_3x3") {
          index_1 ("40.96, 102.4, 204.8") ;
          index_2 ("1, 5, 15") ;
          values ("-23.3594, -20.5469, -14.2187", \
                  "-61.9141, -60.1563, -54.8828", \
                  "-109.766, -106.25, -102.734") ;
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("40.96, 102.4, 204.8") ;
          index_2 ("1, 5, 15") ;
          values ("-11.4062, -12.8125, -15.625", \
                  "-61.9141, -63.6719, -65.4297", \
                  "-109.766, -109.766, -116.797") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : "hold_rising" ;
        rise_constraint ("constraint_3x3") {
          index_1 ("40.96, 102.4, 204.8") ;
          index_2 ("1, 5, 15") ;
          values ("56.6406, 53.125, 46.6797", \
                  "94.7266, 93.2617, 85.9375", \
                  "148.438, 148.438, 142.578") ;
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("40.96, 102.4, 204.8") ;
          index_2 ("1, 5, 15") ;
          values ("58.9844, 61.9141, 68.9453", \
                  "97.6562, 100.586, 107.91", \
                  "151.367, 154.297, 160.156") ;
        }
      }
    }
    pin ("CLK") {
      direction : "input" ;
      clock : true ;
      capacitance : 0.0086572 ;
      max_transition : 204.8 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
      internal_power () {
        when : "!D&!Q" ;
        rise_power ("power_3") {
          index_1 ("40.96, 102.4, 204.8") ;
          values ("0.0008431399, 0.002736305, 0.002873169") ;
        }
        fall_power ("power_3") {
          index_1 ("40.96, 102.4, 204.8") ;
          values ("0.003615647, 0.002190695, 0.002384789") ;
        }
      }
      internal_power () {
        when : "D&Q" ;
        rise_power ("power_3") {
          index_1 ("40.96, 102.4, 204.8") ;
          values ("0.0007987105, 0.002662364, 0.002794758") ;
        }
        fall_power ("power_3") {
          index_1 ("40.96, 102.4, 204.8") ;
          values ("0.0036396, 0.002296784, 0.002494278") ;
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
          values ("0.002493347, 0.002515309, 0.002588883") ;
        }
        fall_power ("power_3") {
          index_1 ("40.96, 102.4, 204.8") ;
          values ("0.002735037, 0.002609973, 0.002447523") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : "rising_edge" ;
        timing_sense : "non_unate" ;
        cell_rise ("delay_3x3") {
          index_1 ("40.96, 102.4, 204.8") ;
          index_2 ("0.001, 0.003, 0.009") ;
          values ("79.8951, 80.7811, 82.5015", \
                  "119.916, 120.803, 122.523", \
                  "177.171, 178.073, 179.812") ;
        }
        rise_transition ("delay_3x3") {
          index_1 ("40.96, 102.4, 204.8") ;
          index_2 ("0.001, 0.003, 0.009") ;
          values ("2.1843, 2.6796, 3.9422", \
                  "2.2045, 2.7004, 3.9517", \
                  "2.306, 2.785, 4.036") ;
        }
        cell_fall ("delay_3x3") {
          index_1 ("40.96, 102.4, 204.8") ;
          index_2 ("0.001, 0.003, 0.009") ;
          values ("84.0561, 85.9871, 91.3725", \
                  "124.298, 126.228, 131.613", \
                  "181.57, 183.495, 188.875") ;
        }
        fall_transition ("delay_3x3") {
          index_1 ("40.96, 102.4, 204.8") ;
          index_2 ("0.001, 0.003, 0.009") ;
          values ("3.3165, 5.3923, 11.818", \
                  "3.318, 5.394, 11.82", \
                  "3.33, 5.394, 11.819") ;
        }
      }
    }
  }
  cell ("dffpg_1") {
    area : 31.968 ;
    leakage_power () {
      value : 1.57776 ;
      when : "!CLK&!D&!Q" ;
    }
    leakage_power () {
      value : 1.577762 ;
      when : "!CLK&D&Q" ;
    }
    leakage_power () {
      value : 2.12196 ;
      when : "CLK&!D&!Q" ;
    }
    leakage_power () {
      value : 2.12198 ;
      when : "CLK&D&Q" ;
    }
    cell_leakage_power : 1.849866 ;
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
      capacitance : 0.00321102 ;
      max_transition : 15 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
      timing () {
        related_pin : "CLK" ;
        timing_type : "setup_rising" ;
        rise_constraint ("constraint_4x3") {
          index_1 ("1, 10, 40, 100") ;
          index_2 ("1, 5, 15") ;
          values ("16.7969, 16.7969, 23.8281", \
                  "13.2813, 13.2813, 20.3125", \
                  "-0.78125, 2.73437, 9.76562", \
                  "-28.9063, -25.3906, -18.3594") ;
        }
        fall_constraint ("constraint_4x3") {
          index_1 ("1, 10, 40, 100") ;
          index_2 ("1, 5, 15") ;
          values ("9.76562, 9.76562, 16.7969", \
                  "9.76562, 13.2813, 16.7969", \
                  "13.2813, 16.7969, 16.7969", \
                  "6.25, 9.76562, 9.76562") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : "hold_rising" ;
        rise_constraint ("constraint_4x3") {
          index_1 ("1, 10, 40, 100") ;
          index_2 ("1, 5, 15") ;
          values ("-0.976562, -3.90625, -9.76562", \
                  "1.95312, -0.976562, -9.76562", \
                  "16.6016, 13.6719, 7.8125", \
                  "40.0391, 37.1094, 31.25") ;
        }
        fall_constraint ("constraint_4x3") {
          index_1 ("1, 10, 40, 100") ;
          index_2 ("1, 5, 15") ;
          values ("-0.976562, -3.90625, -3.90625", \
                  "-3.90625, -3.90625, -6.83594", \
                  "-3.90625, -3.90625, -6.83594", \
                  "4.88281, 1.95312, 1.95312") ;
        }
      }
    }
    pin ("CLK") {
      direction : "input" ;
      clock : true ;
      capacitance : 0.00886868 ;
      max_transition : 100 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
      internal_power () {
        when : "!D&!Q" ;
        rise_power ("power_4") {
          index_1 ("1, 10, 40, 100") ;
          values ("0.000880455, 0.000763225, 0.0007609717, 0.000843525") ;
        }
        fall_power ("power_4") {
          index_1 ("1, 10, 40, 100") ;
          values ("0.0008837583, 0.0007214217, 0.000666255, 0.0006957217") ;
        }
      }
      internal_power () {
        when : "D&Q" ;
        rise_power ("power_4") {
          index_1 ("1, 10, 40, 100") ;
          values ("0.0009445995, 0.0008303528, 0.0008300362, 0.0009106428") ;
        }
        fall_power ("power_4") {
          index_1 ("1, 10, 40, 100") ;
          values ("0.0008181795, 0.0006588595, 0.0006001562, 0.0006312628") ;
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
          values ("0.003757907, 0.00384043, 0.00389231, 0.00398892") ;
        }
        fall_power ("power_4") {
          index_1 ("1, 10, 40, 100") ;
          values ("0.003102625, 0.003032908, 0.00303468, 0.003111112") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : "rising_edge" ;
        timing_sense : "non_unate" ;
        cell_rise ("delay_4x3") {
          index_1 ("1, 10, 40, 100") ;
          index_2 ("0.001, 0.003, 0.009") ;
          values ("23.724, 24.711, 26.468", \
                  "29.784, 30.771, 32.531", \
                  "50.559, 51.545, 53.299", \
                  "90.344, 91.333, 93.096") ;
        }
        rise_transition ("delay_4x3") {
          index_1 ("1, 10, 40, 100") ;
          index_2 ("0.001, 0.003, 0.009") ;
          values ("2.797, 3.188, 3.942", \
                  "2.796, 3.192, 3.945", \
                  "2.803, 3.195, 3.929", \
                  "2.804, 3.2, 3.95") ;
        }
        cell_fall ("delay_4x3") {
          index_1 ("1, 10, 40, 100") ;
          index_2 ("0.001, 0.003, 0.009") ;
          values ("18.739, 20.864, 26.717", \
                  "25.06, 27.186, 33.037", \
                  "44.892, 47.017, 52.865", \
                  "82.87, 85.007, 90.845") ;
        }
        fall_transition ("delay_4x3") {
          index_1 ("1, 10, 40, 100") ;
          index_2 ("0.001, 0.003, 0.009") ;
          values ("3.87, 6.18, 13.185", \
                  "3.87, 6.185, 13.187", \
                  "3.878, 6.186, 13.187", \
                  "3.979, 6.25, 13.205") ;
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
      value : 1.09093 ;
      when : "!PCLK&!D&!Q" ;
    }
    leakage_power () {
      value : 1.09143 ;
      when : "!PCLK&D&Q" ;
    }
    leakage_power () {
      value : 1.207236 ;
      when : "PCLK&!D&!Q" ;
    }
    leakage_power () {
      value : 1.20723 ;
      when : "PCLK&D&Q" ;
    }
    cell_leakage_power : 1.149206 ;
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
      capacitance : 0.00579884 ;
      max_transition : 15 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
      timing () {
        related_pin : "PCLK" ;
        timing_type : "setup_rising" ;
        rise_constraint ("constraint_3x3") {
          index_1 ("40.96, 102.4, 204.8") ;
          index_2 ("1, 5, 15") ;
          values ("-5.07812, -2.26562, 4.0625", \
                  "-21.4844, -19.7266, -12.6953", \
                  "-57.0312, -53.5156, -46.4844") ;
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("40.96, 102.4, 204.8") ;
          index_2 ("1, 5, 15") ;
          values ("-0.859375, 0.546875, 2.65625", \
                  "-16.2109, -16.2109, -14.4531", \
                  "-50, -50, -50") ;
        }
      }
      timing () {
        related_pin : "PCLK" ;
        timing_type : "hold_rising" ;
        rise_constraint ("constraint_3x3") {
          index_1 ("40.96, 102.4, 204.8") ;
          index_2 ("1, 5, 15") ;
          values ("26.7578, 24.4141, 18.5547", \
                  "62.5, 59.5703, 53.7109", \
                  "125, 125, 119.141") ;
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("40.96, 102.4, 204.8") ;
          index_2 ("1, 5, 15") ;
          values ("30.2734, 28.5156, 26.1719", \
                  "65.4297, 62.5, 61.0352", \
                  "139.648, 145.508, 157.227") ;
        }
      }
    }
    pin ("PCLK") {
      direction : "input" ;
      clock : true ;
      capacitance : 0.00993336 ;
      max_transition : 204.8 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
      internal_power () {
        when : "!D&!Q" ;
        rise_power ("power_3") {
          index_1 ("40.96, 102.4, 204.8") ;
          values ("0.000576449, 0.0005616453, 0.0005441185") ;
        }
        fall_power ("power_3") {
          index_1 ("40.96, 102.4, 204.8") ;
          values ("-0.0003996683, -0.0004351077, -0.0004593355") ;
        }
      }
      internal_power () {
        when : "D&Q" ;
        rise_power ("power_3") {
          index_1 ("40.96, 102.4, 204.8") ;
          values ("0.000606405, 0.0005879205, 0.000567435") ;
        }
        fall_power ("power_3") {
          index_1 ("40.96, 102.4, 204.8") ;
          values ("-0.000400316, -0.0004379555, -0.000463004") ;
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
          values ("0.003040272, 0.00293182, 0.003045361") ;
        }
        fall_power ("power_3") {
          index_1 ("40.96, 102.4, 204.8") ;
          values ("0.00339391, 0.003176124, 0.003057965") ;
        }
      }
      timing () {
        related_pin : "PCLK" ;
        timing_type : "rising_edge" ;
        timing_sense : "non_unate" ;
        cell_rise ("delay_3x3") {
          index_1 ("40.96, 102.4, 204.8") ;
          index_2 ("0.001, 0.003, 0.009") ;
          values ("41.1811, 42.2909, 44.2537", \
                  "78.1526, 80.1731, 83.4598", \
                  "128.998, 132.395, 137.722") ;
        }
        rise_transition ("delay_3x3") {
          index_1 ("40.96, 102.4, 204.8") ;
          index_2 ("0.001, 0.003, 0.009") ;
          values ("2.8866, 3.3043, 4.3759", \
                  "5.7184, 6.1712, 6.8863", \
                  "10.067, 10.744, 10.769") ;
        }
        cell_fall ("delay_3x3") {
          index_1 ("40.96, 102.4, 204.8") ;
          index_2 ("0.001, 0.003, 0.009") ;
          values ("48.3014, 50.4526, 56.0246", \
                  "83.252, 85.402, 90.964", \
                  "132.875, 135.072, 140.652") ;
        }
        fall_transition ("delay_3x3") {
          index_1 ("40.96, 102.4, 204.8") ;
          index_2 ("0.001, 0.003, 0.009") ;
          values ("3.8584, 5.8771, 12.1006", \
                  "3.911, 5.915, 12.113", \
                  "4.125, 6.057, 12.159") ;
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
