/* joulatch_tt: joulatch cells at corner tt (0.5 V, 25 C, RC nom).
   Written by: tclsh flow/writers.tcl liberty tt.  Read from:
     fill_1: LEF SIZE 0.480 x 3.330 from build/fill_1/fill_1.lef
     pterf_1: LEF SIZE 10.080 x 3.330 from build/pterf_1/pterf_1.lef
     pterf_1: build/pterf_1/char_tt.dict of 2026-12-17 07:43 UTC, made by 'tclsh flow/char.tcl pterf_1 tt' on pterf_1.sch.spice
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
  lu_table_template ("delay_4x3") {
    variable_1 : "input_net_transition" ;
    variable_2 : "total_output_net_capacitance" ;
    index_1 ("20.48, 40.96, 102.4, 204.8") ;
    index_2 ("0.001, 0.003, 0.009") ;
  }
  lu_table_template ("constraint_4x2") {
    variable_1 : "related_pin_transition" ;
    variable_2 : "constrained_pin_transition" ;
    index_1 ("20.48, 40.96, 102.4, 204.8") ;
    index_2 ("1, 5") ;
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
      capacitance : 0.00440654 ;
      max_transition : 5 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
      timing () {
        related_pin : "PCLK" ;
        timing_type : "setup_rising" ;
        rise_constraint ("constraint_4x2") {
          index_1 ("20.48, 40.96, 102.4, 204.8") ;
          index_2 ("1, 5") ;
          values ("-0.078125, 2.73438", \
                  "-3.67187, -0.859375", \
                  "-16.2109, -14.4531", \
                  "-46.4844, -42.9687") ;
        }
        fall_constraint ("constraint_4x2") {
          index_1 ("20.48, 40.96, 102.4, 204.8") ;
          index_2 ("1, 5") ;
          values ("3.78906, 4.49219", \
                  "1.25, 0.546875", \
                  "-10.9375, -12.6953", \
                  "-35.9375, -42.9687") ;
        }
      }
      timing () {
        related_pin : "PCLK" ;
        timing_type : "hold_rising" ;
        rise_constraint ("constraint_4x2") {
          index_1 ("20.48, 40.96, 102.4, 204.8") ;
          index_2 ("1, 5") ;
          values ("8.39844, 6.05469", \
                  "22.6562, 20.3125", \
                  "55.1758, 52.2461", \
                  "207.031, 198.242") ;
        }
        fall_constraint ("constraint_4x2") {
          index_1 ("20.48, 40.96, 102.4, 204.8") ;
          index_2 ("1, 5") ;
          values ("14.2578, 13.0859", \
                  "26.1719, 25", \
                  "58.1055, 56.6406", \
                  "204.102, 221.68") ;
        }
      }
    }
    pin ("PCLK") {
      direction : "input" ;
      clock : true ;
      capacitance : 0.00638188 ;
      max_transition : 204.8 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
    }
    pin ("Q") {
      direction : "output" ;
      function : "IQ" ;
      max_capacitance : 0.009 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
      timing () {
        related_pin : "PCLK" ;
        timing_type : "rising_edge" ;
        timing_sense : "non_unate" ;
        cell_rise ("delay_4x3") {
          index_1 ("20.48, 40.96, 102.4, 204.8") ;
          index_2 ("0.001, 0.003, 0.009") ;
          values ("21.7815, 22.6264, 24.1201", \
                  "35.1189, 36.3473, 38.1986", \
                  "67.8516, 70.2386, 72.9664", \
                  "113.624, 117.452, 120.988") ;
        }
        rise_transition ("delay_4x3") {
          index_1 ("20.48, 40.96, 102.4, 204.8") ;
          index_2 ("0.001, 0.003, 0.009") ;
          values ("1.3736, 1.8507, 3.1189", \
                  "2.2146, 2.6964, 3.6355", \
                  "4.863, 5.1996, 5.169", \
                  "8.571, 8.504, 6.861") ;
        }
        cell_fall ("delay_4x3") {
          index_1 ("20.48, 40.96, 102.4, 204.8") ;
          index_2 ("0.001, 0.003, 0.009") ;
          values ("25.8014, 27.9592, 33.4504", \
                  "37.9426, 40.0863, 45.56", \
                  "68.687, 70.872, 76.321", \
                  "112.809, 115.143, 120.639") ;
        }
        fall_transition ("delay_4x3") {
          index_1 ("20.48, 40.96, 102.4, 204.8") ;
          index_2 ("0.001, 0.003, 0.009") ;
          values ("2.3119, 4.3905, 10.7953", \
                  "2.3475, 4.4056, 10.794", \
                  "2.609, 4.533, 10.802", \
                  "3.092, 4.983, 10.864") ;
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
