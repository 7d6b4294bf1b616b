/* joulatch_ss: joulatch cells at corner ss (0.6 V, -40 C, RC max).
   Written by: tclsh flow/writers.tcl liberty ss.  Read from:
     fill_1: LEF SIZE 0.480 x 3.330 from build/fill_1/fill_1.lef
     pterf_1: LEF SIZE 10.080 x 3.330 from build/pterf_1/pterf_1.lef
     pterf_1: build/pterf_1/char_ss.dict of 2026-12-17 07:43 UTC, made by 'tclsh flow/char.tcl pterf_1 ss' on pterf_1.sch.spice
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
      capacitance : 0.00410527 ;
      max_transition : 5 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
      timing () {
        related_pin : "PCLK" ;
        timing_type : "setup_rising" ;
        rise_constraint ("constraint_4x2") {
          index_1 ("20.48, 40.96, 102.4, 204.8") ;
          index_2 ("1, 5") ;
          values ("-7.8125, -4.64844", \
                  "-20.5469, -17.7344", \
                  "-60.1563, -56.6406", \
                  "-123.828, -116.797") ;
        }
        fall_constraint ("constraint_4x2") {
          index_1 ("20.48, 40.96, 102.4, 204.8") ;
          index_2 ("1, 5") ;
          values ("-0.429687, 0.273438", \
                  "-12.1094, -11.4062", \
                  "-47.8516, -51.3672", \
                  "-109.766, -113.281") ;
        }
      }
      timing () {
        related_pin : "PCLK" ;
        timing_type : "hold_rising" ;
        rise_constraint ("constraint_4x2") {
          index_1 ("20.48, 40.96, 102.4, 204.8") ;
          index_2 ("1, 5") ;
          values ("21.582, 18.6523", \
                  "30.2734, 28.5156", \
                  "80.0781, 77.1484", \
                  "157.227, 145.508") ;
        }
        fall_constraint ("constraint_4x2") {
          index_1 ("20.48, 40.96, 102.4, 204.8") ;
          index_2 ("1, 5") ;
          values ("16.3086, 17.4805", \
                  "32.6172, 30.2734", \
                  "78.6133, 90.332", \
                  "157.227, 166.016") ;
        }
      }
    }
    pin ("PCLK") {
      direction : "input" ;
      clock : true ;
      capacitance : 0.00608667 ;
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
          values ("28.8634, 30.5296, 35.3336", \
                  "45.2297, 46.8927, 51.6706", \
                  "88.9838, 90.7706, 95.5965", \
                  "152.06, 154.229, 159.308") ;
        }
        rise_transition ("delay_4x3") {
          index_1 ("20.48, 40.96, 102.4, 204.8") ;
          index_2 ("0.001, 0.003, 0.009") ;
          values ("1.7849, 4.024, 10.7802", \
                  "1.8385, 4.0434, 10.7433", \
                  "2.3762, 4.4019, 10.9125", \
                  "3.641, 5.439, 11.44") ;
        }
        cell_fall ("delay_4x3") {
          index_1 ("20.48, 40.96, 102.4, 204.8") ;
          index_2 ("0.001, 0.003, 0.009") ;
          values ("46.1337, 48.6232, 53.645", \
                  "61.8322, 64.3175, 69.3358", \
                  "103.208, 105.699, 110.723", \
                  "162.849, 165.349, 170.395") ;
        }
        fall_transition ("delay_4x3") {
          index_1 ("20.48, 40.96, 102.4, 204.8") ;
          index_2 ("0.001, 0.003, 0.009") ;
          values ("3.4018, 5.2366, 9.8414", \
                  "3.4094, 5.2419, 9.8425", \
                  "3.504, 5.306, 9.871", \
                  "3.654, 5.542, 9.967") ;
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
