/* DFFHQNx1_ASAP7_75t_R at TT, characterised by CLASH 0.1.0 with ngspice 45 from asap7sc7p5t_28_R.sp; every table from CLASH's own runs */
library (clash_DFFHQNx1_ASAP7_75t_R_TT) {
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
  cell (DFFHQNx1_ASAP7_75t_R) {
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (QN) {
      direction : output;
      function : "IQN";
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
            "55.4349, 77.3244, 148.546", \
            "64.1169, 86.0069, 157.228", \
            "85.2453, 107.139, 178.358" \
          );
        }
        rise_transition (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1.44, 5.76, 23.04");
          values ( \
            "25.5744, 62.2106, 210.623", \
            "25.573, 62.2099, 210.624", \
            "25.5985, 62.2279, 210.624" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1.44, 5.76, 23.04");
          values ( \
            "55.1582, 76.855, 138.535", \
            "63.9453, 85.6481, 147.332", \
            "85.6255, 107.34, 169.049" \
          );
        }
        fall_transition (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1.44, 5.76, 23.04");
          values ( \
            "26.0792, 55.2155, 168.868", \
            "26.1163, 55.2329, 168.871", \
            "26.2105, 55.2851, 168.89" \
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
            "0.501351, 0.507654, 0.51352", \
            "0.492698, 0.499012, 0.504875", \
            "0.502743, 0.508872, 0.514745" \
          );
        }
        fall_power (power_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1.44, 5.76, 23.04");
          values ( \
            "0.480585, 0.487494, 0.491547", \
            "0.470564, 0.477487, 0.481625", \
            "0.474065, 0.480777, 0.485415" \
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
            "0.610778, 0.61706, 0.623185", \
            "0.602833, 0.609154, 0.615244", \
            "0.61279, 0.61901, 0.624963" \
          );
        }
        fall_power (power_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1.44, 5.76, 23.04");
          values ( \
            "0.584388, 0.591297, 0.59535", \
            "0.575141, 0.582067, 0.58618", \
            "0.578837, 0.585417, 0.590065" \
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
      capacitance : 0.46942;
      rise_capacitance : 0.46942;
      fall_capacitance : 0.468383;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "!D";
        rise_constraint (mpw_constraint_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "27.09, 40, 160" \
          );
        }
        fall_constraint (mpw_constraint_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "25.137, 40, 160" \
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
            "35.391, 40.977, 160" \
          );
        }
        fall_constraint (mpw_constraint_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "20.254, 40, 160" \
          );
        }
      }
      internal_power () {
        when : "(!D * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "0.239272, 0.230469, 0.237231" \
          );
        }
        fall_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "0.357504, 0.349447, 0.358956" \
          );
        }
      }
      internal_power () {
        when : "(!D * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "0.349482, 0.340738, 0.347467" \
          );
        }
        fall_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "0.247242, 0.238967, 0.248486" \
          );
        }
      }
      internal_power () {
        when : "(!D * !QN)";
        related_pg_pin : VDD;
        rise_power (scalar) {
          values ( \
            "0" \
          );
        }
        fall_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "0.580853, 0.572474, 0.578232" \
          );
        }
      }
      internal_power () {
        when : "(!D * !QN)";
        related_pg_pin : VSS;
        rise_power (scalar) {
          values ( \
            "0" \
          );
        }
        fall_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "0.455189, 0.447023, 0.453085" \
          );
        }
      }
      internal_power () {
        when : "(D * QN)";
        related_pg_pin : VDD;
        rise_power (scalar) {
          values ( \
            "0" \
          );
        }
        fall_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "0.488751, 0.478527, 0.487133" \
          );
        }
      }
      internal_power () {
        when : "(D * QN)";
        related_pg_pin : VSS;
        rise_power (scalar) {
          values ( \
            "0" \
          );
        }
        fall_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "0.390145, 0.37961, 0.388031" \
          );
        }
      }
      internal_power () {
        when : "(D * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "0.243158, 0.234854, 0.241388" \
          );
        }
        fall_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "0.350717, 0.342982, 0.352737" \
          );
        }
      }
      internal_power () {
        when : "(D * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "0.347647, 0.339411, 0.345943" \
          );
        }
        fall_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "0.24619, 0.238471, 0.248179" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 160;
      capacitance : 0.560093;
      rise_capacitance : 0.560093;
      fall_capacitance : 0.544337;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("10, 40, 160");
          values ( \
            "10.449, 5.078, -3.711", \
            "16.309, 10.449, 1.66", \
            "29.98, 22.168, 10.938" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("10, 40, 160");
          values ( \
            "2.148, -7.129, -29.102", \
            "8.496, -0.293, -23.242", \
            "26.074, 16.797, -7.617" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("10, 40, 160");
          values ( \
            "-4.199, 0.195, 8.008", \
            "-9.082, -4.688, 3.125", \
            "-18.848, -13.965, -5.176" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("10, 40, 160");
          values ( \
            "11.426, 20.215, 39.258", \
            "6.543, 15.332, 35.352", \
            "-1.758, 7.52, 30.469" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        related_pg_pin : VDD;
        rise_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "-0.0411663, -0.0414757, -0.0415667" \
          );
        }
        fall_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "0.0429733, 0.0427084, 0.0425428" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        related_pg_pin : VSS;
        rise_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "0.0661941, 0.0666298, 0.0670904" \
          );
        }
        fall_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "-0.0644395, -0.0654864, -0.066158" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        related_pg_pin : VDD;
        rise_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "0.132579, 0.129936, 0.14" \
          );
        }
        fall_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "0.234844, 0.232049, 0.245408" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        related_pg_pin : VSS;
        rise_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "0.267263, 0.264637, 0.274742" \
          );
        }
        fall_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "0.100423, 0.0974309, 0.110699" \
          );
        }
      }
    }
  }
}
