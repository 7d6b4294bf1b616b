/* joulatch_ss: joulatch cells at corner ss (0.6 V, -40 C, RC max).
   Written by: tclsh flow/writers.tcl liberty ss.  Read from:
     fill_1: LEF SIZE 0.480 x 3.330 from build/fill_1/fill_1.lef
     pterf_1: LEF SIZE 10.080 x 3.330 from build/pterf_1/pterf_1.lef
     pterf_1: build/pterf_1/char_ss.dict of 2026-12-17 15:39 UTC, made by 'tclsh flow/char.tcl pterf_1 ss' on pterf_1.pex_ss.spice; power from build/pterf_1/energy_ss.dict of 2026-12-17 15:41 UTC, made by 'tclsh flow/energy.tcl pterf_1 ss'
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
      value : 0.00519734 ;
      when : "!PCLK&!D&!Q" ;
    }
    leakage_power () {
      value : 0.00519558 ;
      when : "!PCLK&D&Q" ;
    }
    leakage_power () {
      value : 0.002986684 ;
      when : "PCLK&!D&!Q" ;
    }
    leakage_power () {
      value : 0.002986546 ;
      when : "PCLK&D&Q" ;
    }
    cell_leakage_power : 0.004091537 ;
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
      capacitance : 0.00586557 ;
      max_transition : 15 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
      timing () {
        related_pin : "PCLK" ;
        timing_type : "setup_rising" ;
        rise_constraint ("constraint_3x3") {
          index_1 ("40.96, 102.4, 204.8") ;
          index_2 ("1, 5, 15") ;
          values ("-22.6562, -19.8437, -12.8125", \
                  "-68.9453, -65.4297, -58.3984", \
                  "-137.891, -137.891, -127.344") ;
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("40.96, 102.4, 204.8") ;
          index_2 ("1, 5, 15") ;
          values ("-12.8125, -11.4062, -6.48437", \
                  "-58.3984, -56.6406, -53.125", \
                  "-127.344, -127.344, -120.313") ;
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
                  "209.961, 201.172, 186.523") ;
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("40.96, 102.4, 204.8") ;
          index_2 ("1, 5, 15") ;
          values ("41.9922, 37.8906, 35.5469", \
                  "91.7969, 88.8672, 87.4023", \
                  "195.312, 291.992, 300.781") ;
        }
      }
    }
    pin ("PCLK") {
      direction : "input" ;
      clock : true ;
      capacitance : 0.00876692 ;
      max_transition : 204.8 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
      internal_power () {
        when : "!D&!Q" ;
        rise_power ("power_3") {
          index_1 ("40.96, 102.4, 204.8") ;
          values ("0.0006166665, 0.0006636333, 0.000684889") ;
        }
        fall_power ("power_3") {
          index_1 ("40.96, 102.4, 204.8") ;
          values ("-0.0003315845, -0.000408587, -0.0004554627") ;
        }
      }
      internal_power () {
        when : "D&Q" ;
        rise_power ("power_3") {
          index_1 ("40.96, 102.4, 204.8") ;
          values ("0.0005979502, 0.0006419286, 0.0006617678") ;
        }
        fall_power ("power_3") {
          index_1 ("40.96, 102.4, 204.8") ;
          values ("-0.0003216014, -0.0003951151, -0.0004400825") ;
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
          values ("0.005094252, 0.004856785, 0.004676232") ;
        }
        fall_power ("power_3") {
          index_1 ("40.96, 102.4, 204.8") ;
          values ("0.005958274, 0.005736704, 0.005548055") ;
        }
      }
      timing () {
        related_pin : "PCLK" ;
        timing_type : "rising_edge" ;
        timing_sense : "non_unate" ;
        cell_rise ("delay_3x3") {
          index_1 ("40.96, 102.4, 204.8") ;
          index_2 ("0.001, 0.003, 0.009") ;
          values ("57.3629, 58.9943, 63.7206", \
                  "106.475, 108.131, 112.865", \
                  "179.66, 181.483, 186.289") ;
        }
        rise_transition ("delay_3x3") {
          index_1 ("40.96, 102.4, 204.8") ;
          index_2 ("0.001, 0.003, 0.009") ;
          values ("3.2459, 5.4021, 12.1445", \
                  "3.4348, 5.5086, 12.161", \
                  "4.17, 6.021, 12.387") ;
        }
        cell_fall ("delay_3x3") {
          index_1 ("40.96, 102.4, 204.8") ;
          index_2 ("0.001, 0.003, 0.009") ;
          values ("94.3693, 97.2555, 103.287", \
                  "141.662, 144.544, 150.57", \
                  "211.114, 213.998, 220.028") ;
        }
        fall_transition ("delay_3x3") {
          index_1 ("40.96, 102.4, 204.8") ;
          index_2 ("0.001, 0.003, 0.009") ;
          values ("6.431, 8.2423, 12.7714", \
                  "6.423, 8.233, 12.765", \
                  "6.439, 8.251, 12.777") ;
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
