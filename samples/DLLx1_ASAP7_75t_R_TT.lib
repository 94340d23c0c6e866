/* DLLx1_ASAP7_75t_R at TT, characterised by CLASH 0.1.0 with ngspice 45 from asap7sc7p5t_28_R.sp; every table from CLASH's own runs */
library (clash_DLLx1_ASAP7_75t_R_TT) {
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
  cell (DLLx1_ASAP7_75t_R) {
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    latch (IQ, IQN) {
      enable : "!CLK";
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
        timing_type : falling_edge;
        cell_rise (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1.44, 5.76, 23.04");
          values ( \
            "34.6875, 53.5319, 123.791", \
            "43.732, 62.585, 132.852", \
            "65.9004, 84.9027, 155.225" \
          );
        }
        rise_transition (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1.44, 5.76, 23.04");
          values ( \
            "19.017, 56.1961, 208.371", \
            "19.0404, 56.2037, 208.37", \
            "19.6071, 56.4733, 208.415" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1.44, 5.76, 23.04");
          values ( \
            "48.8885, 65.5744, 124.888", \
            "57.8603, 74.5475, 133.86", \
            "78.8842, 95.5794, 154.882" \
          );
        }
        fall_transition (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1.44, 5.76, 23.04");
          values ( \
            "16.8926, 45.3957, 162.626", \
            "16.9079, 45.3914, 162.625", \
            "16.9114, 45.3855, 162.624" \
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
            "27.4968, 46.2728, 116.546", \
            "33.792, 52.5949, 122.896", \
            "50.7414, 70.0681, 140.586" \
          );
        }
        rise_transition (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1.44, 5.76, 23.04");
          values ( \
            "18.9796, 56.0972, 208.35", \
            "19.0965, 56.1366, 208.352", \
            "21.234, 57.3064, 208.684" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1.44, 5.76, 23.04");
          values ( \
            "30.8587, 47.5912, 106.884", \
            "37.4149, 54.1686, 113.483", \
            "56.276, 73.8908, 133.505" \
          );
        }
        fall_transition (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1.44, 5.76, 23.04");
          values ( \
            "16.9562, 45.4145, 162.598", \
            "17.0469, 45.432, 162.6", \
            "19.6569, 47.1549, 163.146" \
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
            "0.533648, 0.540743, 0.54285", \
            "0.524226, 0.531629, 0.53403", \
            "0.529631, 0.537656, 0.541695" \
          );
        }
        fall_power (power_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1.44, 5.76, 23.04");
          values ( \
            "0.602865, 0.609472, 0.613833", \
            "0.59654, 0.603186, 0.60746", \
            "0.607649, 0.614523, 0.618418" \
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
            "0.435438, 0.442666, 0.445263", \
            "0.425782, 0.433244, 0.436061", \
            "0.431256, 0.439372, 0.44374" \
          );
        }
        fall_power (power_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1.44, 5.76, 23.04");
          values ( \
            "0.476749, 0.483214, 0.487165", \
            "0.470099, 0.476581, 0.480445", \
            "0.481155, 0.487837, 0.4914" \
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
            "0.252903, 0.260179, 0.263095", \
            "0.248325, 0.25593, 0.2597", \
            "0.250614, 0.257446, 0.26341" \
          );
        }
        fall_power (power_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1.44, 5.76, 23.04");
          values ( \
            "0.355758, 0.362978, 0.366866", \
            "0.350934, 0.358491, 0.363118", \
            "0.357164, 0.36386, 0.370304" \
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
            "0.390264, 0.397617, 0.400984", \
            "0.385819, 0.393533, 0.397701", \
            "0.387881, 0.394803, 0.401104" \
          );
        }
        fall_power (power_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1.44, 5.76, 23.04");
          values ( \
            "0.219828, 0.22693, 0.23044", \
            "0.215362, 0.222789, 0.227045", \
            "0.221343, 0.227934, 0.233975" \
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
      capacitance : 0.469854;
      rise_capacitance : 0.469854;
      fall_capacitance : 0.469086;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "!D";
        fall_constraint (mpw_constraint_template_3x1) {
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
        fall_constraint (mpw_constraint_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "20.742, 40, 160" \
          );
        }
      }
      internal_power () {
        when : "(!D * !Q)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "0.173324, 0.164586, 0.173766" \
          );
        }
        fall_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "0.296141, 0.288621, 0.300117" \
          );
        }
      }
      internal_power () {
        when : "(!D * !Q)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "0.283237, 0.274764, 0.28391" \
          );
        }
        fall_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "0.185617, 0.178059, 0.189589" \
          );
        }
      }
      internal_power () {
        when : "(D * Q)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "0.181085, 0.173292, 0.182095" \
          );
        }
        fall_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "0.281961, 0.274835, 0.286937" \
          );
        }
      }
      internal_power () {
        when : "(D * Q)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "0.285505, 0.277751, 0.28662" \
          );
        }
        fall_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "0.177768, 0.170598, 0.182681" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 160;
      capacitance : 0.557663;
      rise_capacitance : 0.557663;
      fall_capacitance : 0.541254;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("10, 40, 160");
          values ( \
            "12.402, 10.938, 14.355", \
            "18.75, 16.309, 16.309", \
            "34.863, 29.98, 24.121" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("10, 40, 160");
          values ( \
            "5.078, -3.223, -21.289", \
            "11.426, 3.125, -15.43", \
            "30.469, 21.68, 1.172" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        related_pg_pin : VDD;
        rise_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "-0.0413948, -0.0416612, -0.041763" \
          );
        }
        fall_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "0.0428046, 0.0425264, 0.0423472" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        related_pg_pin : VSS;
        rise_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "0.0644665, 0.0647752, 0.0652452" \
          );
        }
        fall_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "-0.0629094, -0.063952, -0.0647038" \
          );
        }
      }
    }
  }
}
