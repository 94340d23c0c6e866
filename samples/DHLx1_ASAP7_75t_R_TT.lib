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
            "42.1687, 60.9065, 131.216", \
            "50.8911, 69.6276, 139.933", \
            "71.124, 89.8708, 160.159" \
          );
        }
        rise_transition (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1.44, 5.76, 23.04");
          values ( \
            "18.9677, 56.09, 208.324", \
            "18.9635, 56.0892, 208.323", \
            "18.968, 56.0876, 208.321" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1.44, 5.76, 23.04");
          values ( \
            "39.6375, 56.3757, 115.676", \
            "48.1982, 64.9427, 124.247", \
            "69.5515, 86.3814, 145.738" \
          );
        }
        fall_transition (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1.44, 5.76, 23.04");
          values ( \
            "16.9546, 45.4008, 162.628", \
            "16.9766, 45.4032, 162.627", \
            "17.325, 45.5745, 162.672" \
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
            "27.3943, 46.1603, 116.429", \
            "33.693, 52.4876, 122.785", \
            "50.6514, 69.973, 140.483" \
          );
        }
        rise_transition (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1.44, 5.76, 23.04");
          values ( \
            "18.9451, 56.0675, 208.32", \
            "19.0585, 56.1037, 208.324", \
            "21.2086, 57.2757, 208.651" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1.44, 5.76, 23.04");
          values ( \
            "30.7947, 47.5336, 106.83", \
            "37.3475, 54.107, 113.424", \
            "56.1804, 73.7997, 133.414" \
          );
        }
        fall_transition (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1.44, 5.76, 23.04");
          values ( \
            "16.9402, 45.395, 162.591", \
            "17.0264, 45.4104, 162.593", \
            "19.6141, 47.1242, 163.132" \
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
            "0.426968, 0.432908, 0.43701", \
            "0.420931, 0.426842, 0.43085", \
            "0.43435, 0.440479, 0.444115" \
          );
        }
        fall_power (power_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1.44, 5.76, 23.04");
          values ( \
            "0.469014, 0.476504, 0.479993", \
            "0.458038, 0.465661, 0.46928", \
            "0.461255, 0.469199, 0.473872" \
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
            "0.553833, 0.559863, 0.564469", \
            "0.548279, 0.554347, 0.558824", \
            "0.561701, 0.56792, 0.571886" \
          );
        }
        fall_power (power_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1.44, 5.76, 23.04");
          values ( \
            "0.568999, 0.576317, 0.57939", \
            "0.558523, 0.566006, 0.56924", \
            "0.561505, 0.569303, 0.573615" \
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
            "0.250068, 0.257187, 0.26005", \
            "0.245511, 0.252983, 0.256655", \
            "0.247842, 0.254565, 0.260435" \
          );
        }
        fall_power (power_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1.44, 5.76, 23.04");
          values ( \
            "0.356482, 0.36366, 0.367542", \
            "0.351771, 0.359272, 0.363884", \
            "0.358179, 0.364812, 0.37121" \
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
            "0.385966, 0.393172, 0.396466", \
            "0.381528, 0.389109, 0.3932", \
            "0.383614, 0.390429, 0.396627" \
          );
        }
        fall_power (power_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1.44, 5.76, 23.04");
          values ( \
            "0.222008, 0.229068, 0.23254", \
            "0.217703, 0.225074, 0.229285", \
            "0.223856, 0.230388, 0.23639" \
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
      capacitance : 0.468094;
      rise_capacitance : 0.468094;
      fall_capacitance : 0.46729;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "!D";
        rise_constraint (mpw_constraint_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "23.672, 40, 160" \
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
            "18.301, 40, 160" \
          );
        }
      }
      internal_power () {
        when : "(!D * !Q)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "0.182621, 0.174864, 0.18434" \
          );
        }
        fall_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "0.279826, 0.273594, 0.284968" \
          );
        }
      }
      internal_power () {
        when : "(!D * !Q)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "0.298284, 0.290613, 0.300111" \
          );
        }
        fall_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "0.16394, 0.157471, 0.168811" \
          );
        }
      }
      internal_power () {
        when : "(D * Q)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "0.167339, 0.159904, 0.169111" \
          );
        }
        fall_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "0.29186, 0.285376, 0.297115" \
          );
        }
      }
      internal_power () {
        when : "(D * Q)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "0.289324, 0.281959, 0.291144" \
          );
        }
        fall_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "0.170107, 0.163634, 0.175351" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 160;
      capacitance : 0.551584;
      rise_capacitance : 0.551584;
      fall_capacitance : 0.535131;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("10, 40, 160");
          values ( \
            "1.172, -7.129, -29.59", \
            "8.008, -1.27, -24.219", \
            "27.051, 17.285, -8.594" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("10, 40, 160");
          values ( \
            "14.355, 12.402, 16.309", \
            "21.191, 17.773, 17.773", \
            "37.793, 32.422, 24.609" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        related_pg_pin : VDD;
        rise_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "-0.0394194, -0.0397022, -0.0398083" \
          );
        }
        fall_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "0.0408678, 0.0405758, 0.0403939" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        related_pg_pin : VSS;
        rise_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "0.0654276, 0.0657247, 0.0661874" \
          );
        }
        fall_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "-0.063826, -0.0648903, -0.0656456" \
          );
        }
      }
    }
  }
}
