/* DHLx1_ASAP7_75t_R at TT, characterised by CLASH 0.1.0 with ngspice 45 from asap7sc7p5t_28_R.sp; every table from CLASH's own runs */
library (clash_DHLx1_ASAP7_75t_R_TT) {
  delay_model : table_lookup;
  capacitive_load_unit (1, ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  voltage_map (GND, 0);
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  default_operating_conditions : PVT_0P7V_25C;
  default_max_transition : 160;
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  lu_table_template (delay_template_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 40, 160");
    index_2 ("1.44, 5.76, 23.04");
  }
  lu_table_template (constraint_template_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("10, 40, 160");
    index_2 ("10, 40, 160");
  }
  power_lut_template (power_template_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 40, 160");
    index_2 ("1.44, 5.76, 23.04");
  }
  lu_table_template (mpw_constraint_template_3x1) {
    variable_1 : constrained_pin_transition;
    index_1 ("10, 40, 160");
  }
  power_lut_template (passive_power_template_3x1) {
    variable_1 : input_transition_time;
    index_1 ("10, 40, 160");
  }
  cell (DHLx1_ASAP7_75t_R) {
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    latch (IQ, IQN) {
      enable : "CLK";
      data_in : "D";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 23.04;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1.44, 5.76, 23.04");
          values ( \
            "42.1499, 60.9037, 131.218", \
            "50.8213, 69.5742, 139.884", \
            "71.0754, 89.8366, 160.129" \
          );
        }
        rise_transition (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1.44, 5.76, 23.04");
          values ( \
            "18.8987, 56.0808, 208.326", \
            "18.8956, 56.081, 208.326", \
            "18.8948, 56.0796, 208.323" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1.44, 5.76, 23.04");
          values ( \
            "39.6567, 56.3962, 115.703", \
            "48.175, 64.9197, 124.23", \
            "69.5338, 86.3633, 145.725" \
          );
        }
        fall_transition (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1.44, 5.76, 23.04");
          values ( \
            "16.8578, 45.3849, 162.629", \
            "16.8716, 45.3868, 162.629", \
            "17.2294, 45.5553, 162.673" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1.44, 5.76, 23.04");
          values ( \
            "27.382, 46.1631, 116.439", \
            "33.6695, 52.4775, 122.779", \
            "50.6327, 69.9582, 140.474" \
          );
        }
        rise_transition (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1.44, 5.76, 23.04");
          values ( \
            "18.8723, 56.0608, 208.321", \
            "19.0074, 56.0953, 208.325", \
            "21.1161, 57.2566, 208.651" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1.44, 5.76, 23.04");
          values ( \
            "30.7947, 47.5378, 106.84", \
            "37.3313, 54.0949, 113.419", \
            "56.1727, 73.7871, 133.406" \
          );
        }
        fall_transition (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1.44, 5.76, 23.04");
          values ( \
            "16.8691, 45.3781, 162.592", \
            "16.9362, 45.3986, 162.594", \
            "19.5177, 47.1023, 163.13" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (power_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1.44, 5.76, 23.04");
          values ( \
            "0.426639, 0.432761, 0.436905", \
            "0.420822, 0.426888, 0.43092", \
            "0.434017, 0.440307, 0.443975" \
          );
        }
        fall_power (power_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1.44, 5.76, 23.04");
          values ( \
            "0.468744, 0.476318, 0.479836", \
            "0.458091, 0.465794, 0.46943", \
            "0.460989, 0.468982, 0.473676" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VSS;
        rise_power (power_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1.44, 5.76, 23.04");
          values ( \
            "0.554043, 0.560182, 0.564784", \
            "0.548236, 0.554323, 0.558793", \
            "0.561487, 0.567798, 0.57176" \
          );
        }
        fall_power (power_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1.44, 5.76, 23.04");
          values ( \
            "0.568978, 0.576461, 0.5796", \
            "0.55831, 0.565925, 0.569205", \
            "0.561106, 0.569026, 0.573405" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        related_pg_pin : VDD;
        rise_power (power_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1.44, 5.76, 23.04");
          values ( \
            "0.250285, 0.257551, 0.260435", \
            "0.24564, 0.253242, 0.25697", \
            "0.247593, 0.254426, 0.26033" \
          );
        }
        fall_power (power_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1.44, 5.76, 23.04");
          values ( \
            "0.356639, 0.363902, 0.367805", \
            "0.351768, 0.359327, 0.363951", \
            "0.358057, 0.364724, 0.371143" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        related_pg_pin : VSS;
        rise_power (power_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1.44, 5.76, 23.04");
          values ( \
            "0.386095, 0.393379, 0.396697", \
            "0.3815, 0.389112, 0.393215", \
            "0.383474, 0.390317, 0.396529" \
          );
        }
        fall_power (power_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1.44, 5.76, 23.04");
          values ( \
            "0.22232, 0.229474, 0.232995", \
            "0.217406, 0.224861, 0.22911", \
            "0.223667, 0.230268, 0.23632" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 160;
      capacitance : 0.46849;
      rise_capacitance : 0.46845;
      fall_capacitance : 0.46849;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "!D";
        rise_constraint (mpw_constraint_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "23.5, 40, 160" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "D";
        rise_constraint (mpw_constraint_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "18.5, 40, 160" \
          );
        }
      }
      internal_power () {
        when : "(!D * !Q)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "0.182593, 0.174807, 0.184257" \
          );
        }
        fall_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "0.279968, 0.273531, 0.284873" \
          );
        }
      }
      internal_power () {
        when : "(!D * !Q)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "0.298316, 0.290553, 0.300015" \
          );
        }
        fall_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "0.163863, 0.157413, 0.168735" \
          );
        }
      }
      internal_power () {
        when : "(D * Q)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "0.167294, 0.159876, 0.169057" \
          );
        }
        fall_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "0.291986, 0.285335, 0.29702" \
          );
        }
      }
      internal_power () {
        when : "(D * Q)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "0.289345, 0.281921, 0.291074" \
          );
        }
        fall_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "0.170202, 0.163556, 0.175272" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 160;
      capacitance : 0.55124;
      rise_capacitance : 0.55124;
      fall_capacitance : 0.536023;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("10, 40, 160");
          values ( \
            "1.305, -7.07, -29.633", \
            "8.207, -1.13, -24.183", \
            "27.192, 17.365, -8.47" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("10, 40, 160");
          values ( \
            "14.29, 12.153, 16.112", \
            "20.728, 17.723, 17.723", \
            "38.034, 32.049, 24.69" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        related_pg_pin : VDD;
        rise_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "-0.0392483, -0.0396575, -0.0397988" \
          );
        }
        fall_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "0.0410711, 0.040622, 0.0404043" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        related_pg_pin : VSS;
        rise_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "0.0655889, 0.0657671, 0.066199" \
          );
        }
        fall_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "-0.0638505, -0.0649012, -0.06564" \
          );
        }
      }
    }
  }
}
