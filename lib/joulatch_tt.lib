/* joulatch_tt: joulatch cells at corner tt (0.5 V, 25 C, RC nom).
   Written by: tclsh flow/writers.tcl liberty tt.  Read from:
     fill_1: LEF SIZE 0.480 x 3.330 from build/fill_1/fill_1.lef
     pterf_1: LEF SIZE 10.080 x 3.330 from build/pterf_1/pterf_1.lef
     pterf_1: build/pterf_1/char_tt.dict of 2026-12-17 15:39 UTC, made by 'tclsh flow/char.tcl pterf_1 tt' on pterf_1.pex_tt.spice; power from build/pterf_1/energy_tt.dict of 2026-12-17 15:41 UTC, made by 'tclsh flow/energy.tcl pterf_1 tt'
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
      value : 1.090914 ;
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
    cell_leakage_power : 1.149077 ;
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
      capacitance : 0.0057599 ;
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
                  "-21.4844, -17.9688, -12.6953", \
                  "-53.5156, -53.5156, -46.4844") ;
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("40.96, 102.4, 204.8") ;
          index_2 ("1, 5, 15") ;
          values ("-0.859375, -0.15625, 1.95313", \
                  "-16.2109, -16.2109, -16.2109", \
                  "-50, -50, -50") ;
        }
      }
      timing () {
        related_pin : "PCLK" ;
        timing_type : "hold_rising" ;
        rise_constraint ("constraint_3x3") {
          index_1 ("40.96, 102.4, 204.8") ;
          index_2 ("1, 5, 15") ;
          values ("26.1719, 23.8281, 17.9688", \
                  "62.5, 59.5703, 53.7109", \
                  "133.789, 130.859, 125") ;
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("40.96, 102.4, 204.8") ;
          index_2 ("1, 5, 15") ;
          values ("30.2734, 28.5156, 25.5859", \
                  "65.4297, 62.5, 59.5703", \
                  "142.578, 148.438, 160.156") ;
        }
      }
    }
    pin ("PCLK") {
      direction : "input" ;
      clock : true ;
      capacitance : 0.00919696 ;
      max_transition : 204.8 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
      internal_power () {
        when : "!D&!Q" ;
        rise_power ("power_3") {
          index_1 ("40.96, 102.4, 204.8") ;
          values ("0.0005722477, 0.0005574442, 0.0005399185") ;
        }
        fall_power ("power_3") {
          index_1 ("40.96, 102.4, 204.8") ;
          values ("-0.0003954863, -0.0004309137, -0.0004551408") ;
        }
      }
      internal_power () {
        when : "D&Q" ;
        rise_power ("power_3") {
          index_1 ("40.96, 102.4, 204.8") ;
          values ("0.0005492218, 0.000533977, 0.000516264") ;
        }
        fall_power ("power_3") {
          index_1 ("40.96, 102.4, 204.8") ;
          values ("-0.0003798622, -0.000413359, -0.000436465") ;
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
          values ("0.002982085, 0.002899819, 0.003024985") ;
        }
        fall_power ("power_3") {
          index_1 ("40.96, 102.4, 204.8") ;
          values ("0.003369945, 0.003153709, 0.003034857") ;
        }
      }
      timing () {
        related_pin : "PCLK" ;
        timing_type : "rising_edge" ;
        timing_sense : "non_unate" ;
        cell_rise ("delay_3x3") {
          index_1 ("40.96, 102.4, 204.8") ;
          index_2 ("0.001, 0.003, 0.009") ;
          values ("40.9, 42.0182, 43.9922", \
                  "77.8232, 79.8574, 83.1628", \
                  "128.639, 132.053, 137.395") ;
        }
        rise_transition ("delay_3x3") {
          index_1 ("40.96, 102.4, 204.8") ;
          index_2 ("0.001, 0.003, 0.009") ;
          values ("2.9152, 3.3308, 4.3962", \
                  "5.766, 6.2174, 6.923", \
                  "10.118, 10.793, 10.809") ;
        }
        cell_fall ("delay_3x3") {
          index_1 ("40.96, 102.4, 204.8") ;
          index_2 ("0.001, 0.003, 0.009") ;
          values ("48.3, 50.4512, 56.0231", \
                  "83.252, 85.401, 90.964", \
                  "132.875, 135.072, 140.652") ;
        }
        fall_transition ("delay_3x3") {
          index_1 ("40.96, 102.4, 204.8") ;
          index_2 ("0.001, 0.003, 0.009") ;
          values ("3.8582, 5.877, 12.1004", \
                  "3.91, 5.915, 12.114", \
                  "4.125, 6.057, 12.158") ;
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
