/* dff_test.lib: a made-up test library for the CLASH tool gates.
   Every number here was invented for the tests (round values of a
   plausible size); nothing was copied from the kit's Liberty files.
   One cell: a rising-edge D flop with an inverted output, named like the
   kit's cell so that scripts written for the kit names run on it. */
library (clash_dff_test) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, ff);
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  default_operating_conditions : tc_test;
  operating_conditions (tc_test) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 40, 160");
    index_2 ("1, 4, 16");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("10, 40, 160");
    index_2 ("10, 40, 160");
  }
  power_lut_template (power_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 40, 160");
    index_2 ("1, 4, 16");
  }
  power_lut_template (passive_3) {
    variable_1 : input_transition_time;
    index_1 ("10, 40, 160");
  }
  cell (DFFHQNx1_ASAP7_75t_R) {
    area : 0.3;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 200;
      related_pg_pin : VDD;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.5;
      internal_power () {
        rise_power (passive_3) {
          values ("1.0, 1.1, 1.3");
        }
        fall_power (passive_3) {
          values ("0.9, 1.0, 1.2");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.6;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ("20, 18, 15", "24, 22, 19", "35, 33, 30");
        }
        fall_constraint (constraint_3x3) {
          values ("22, 20, 17", "26, 24, 21", "38, 36, 33");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ("-8, -6, -2", "-10, -8, -4", "-14, -12, -8");
        }
        fall_constraint (constraint_3x3) {
          values ("-7, -5, -1", "-9, -7, -3", "-13, -11, -7");
        }
      }
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 16;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          values ("40, 46, 70", "44, 50, 74", "58, 64, 88");
        }
        rise_transition (delay_3x3) {
          values ("12, 20, 52", "13, 21, 53", "16, 24, 56");
        }
        cell_fall (delay_3x3) {
          values ("38, 43, 62", "42, 47, 66", "55, 60, 79");
        }
        fall_transition (delay_3x3) {
          values ("10, 16, 42", "11, 17, 43", "14, 20, 46");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x3) {
          values ("2.0, 2.1, 2.3", "2.2, 2.3, 2.5", "2.8, 2.9, 3.1");
        }
        fall_power (power_3x3) {
          values ("1.8, 1.9, 2.1", "2.0, 2.1, 2.3", "2.6, 2.7, 2.9");
        }
      }
    }
  }
}
