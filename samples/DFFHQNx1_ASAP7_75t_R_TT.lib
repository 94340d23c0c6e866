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
  default_max_transition : 320;
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  lu_table_template (delay_template_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (constraint_template_7x7) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("5, 10, 20, 40, 80, 160, 320");
  }
  power_lut_template (power_template_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (mpw_constraint_template_7x1) {
    variable_1 : constrained_pin_transition;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
  }
  power_lut_template (passive_power_template_7x1) {
    variable_1 : input_transition_time;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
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
      max_capacitance : 46.08;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "48.9145, 53.9832, 62.2079, 75.8717, 100.154, 147.099, 240.391", \
            "50.3813, 55.4512, 63.6752, 77.3387, 101.621, 148.566, 241.86", \
            "53.3715, 58.4409, 66.6663, 80.3299, 104.612, 151.557, 244.855", \
            "59.0167, 64.0869, 72.3125, 85.9759, 110.257, 157.202, 250.51", \
            "67.7675, 72.8411, 81.0693, 94.7331, 119.015, 165.959, 259.281", \
            "80.1366, 85.2138, 93.4449, 107.108, 131.386, 178.332, 271.668", \
            "97.2758, 102.36, 110.591, 124.263, 148.547, 195.493, 288.838" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.4372, 25.5231, 38.1112, 62.2009, 110.98, 210.621, 413.039", \
            "18.4372, 25.5222, 38.1145, 62.2009, 110.98, 210.621, 413.039", \
            "18.4372, 25.5229, 38.1144, 62.2009, 110.98, 210.621, 413.039", \
            "18.4389, 25.523, 38.1153, 62.2021, 110.981, 210.622, 413.039", \
            "18.4476, 25.5315, 38.1245, 62.2103, 110.986, 210.624, 413.039", \
            "18.4566, 25.5466, 38.1286, 62.2161, 110.989, 210.623, 413.038", \
            "18.4769, 25.5672, 38.1599, 62.2418, 111.009, 210.633, 413.038" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "48.1834, 53.7044, 62.4156, 75.3988, 96.9988, 137.08, 215.875", \
            "49.6696, 55.1901, 63.9018, 76.885, 98.4848, 138.566, 217.362", \
            "52.6798, 58.2008, 66.9126, 79.8967, 101.497, 141.579, 220.374", \
            "58.4171, 63.939, 72.6531, 85.6399, 107.242, 147.324, 226.12", \
            "67.3766, 72.8916, 81.6025, 94.5927, 116.198, 156.284, 235.08", \
            "80.1018, 85.6109, 94.324, 107.326, 128.943, 169.034, 247.833", \
            "97.9443, 103.433, 112.132, 125.131, 146.753, 186.851, 265.66" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.6146, 26.037, 36.3907, 55.1915, 92.3389, 168.862, 326.346", \
            "19.6159, 26.0381, 36.3889, 55.1927, 92.339, 168.863, 326.346", \
            "19.6232, 26.0459, 36.3984, 55.196, 92.3409, 168.864, 326.346", \
            "19.6517, 26.0727, 36.4191, 55.2089, 92.3463, 168.866, 326.347", \
            "19.6652, 26.0904, 36.4347, 55.2192, 92.3506, 168.867, 326.348", \
            "19.7219, 26.1489, 36.4919, 55.2663, 92.3802, 168.886, 326.354", \
            "19.7778, 26.1966, 36.5242, 55.2797, 92.3816, 168.886, 326.361" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.5026, 0.504186, 0.506992, 0.510601, 0.514094, 0.51653, 0.513135", \
            "0.499408, 0.501007, 0.503804, 0.507413, 0.510906, 0.513345, 0.51009", \
            "0.494645, 0.496237, 0.499054, 0.50266, 0.506142, 0.508585, 0.505575", \
            "0.49084, 0.492454, 0.495281, 0.498872, 0.50232, 0.50477, 0.502215", \
            "0.491592, 0.493223, 0.496065, 0.499608, 0.50302, 0.505505, 0.50372", \
            "0.50077, 0.502435, 0.505218, 0.508711, 0.512043, 0.514605, 0.51394", \
            "0.526519, 0.528174, 0.530946, 0.534345, 0.537621, 0.540225, 0.54089" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.481124, 0.483094, 0.486601, 0.490091, 0.492586, 0.494161, 0.495204", \
            "0.47838, 0.480343, 0.483854, 0.48734, 0.489839, 0.491417, 0.492453", \
            "0.473949, 0.475891, 0.479384, 0.482874, 0.485373, 0.486958, 0.487994", \
            "0.468759, 0.470641, 0.474089, 0.477603, 0.48013, 0.481733, 0.482772", \
            "0.466816, 0.468545, 0.471877, 0.475426, 0.478075, 0.479759, 0.480844", \
            "0.47243, 0.473914, 0.477057, 0.480631, 0.483437, 0.485264, 0.486433", \
            "0.493783, 0.494889, 0.497693, 0.501246, 0.504277, 0.506338, 0.507671" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VSS;
        rise_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.612874, 0.61454, 0.617323, 0.620889, 0.624368, 0.627046, 0.629534", \
            "0.609672, 0.611345, 0.614121, 0.617687, 0.62117, 0.623843, 0.626412", \
            "0.604894, 0.606571, 0.60936, 0.612923, 0.616395, 0.619066, 0.621803", \
            "0.601079, 0.60277, 0.605577, 0.609123, 0.612563, 0.615219, 0.618247", \
            "0.601786, 0.603502, 0.606305, 0.609808, 0.613203, 0.615846, 0.619297", \
            "0.610907, 0.612647, 0.615436, 0.618884, 0.622209, 0.624848, 0.628772", \
            "0.636566, 0.638298, 0.641053, 0.644409, 0.647671, 0.650296, 0.654594" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.585651, 0.587594, 0.591147, 0.594681, 0.597191, 0.598745, 0.59962", \
            "0.582911, 0.58485, 0.588399, 0.591937, 0.594447, 0.596015, 0.59689", \
            "0.578491, 0.580405, 0.583936, 0.587472, 0.589981, 0.59157, 0.59241", \
            "0.573321, 0.575172, 0.578655, 0.582225, 0.584759, 0.586355, 0.58723", \
            "0.571407, 0.573111, 0.576482, 0.580076, 0.58274, 0.58443, 0.585375", \
            "0.577076, 0.578568, 0.581675, 0.585326, 0.588147, 0.589995, 0.591045", \
            "0.59851, 0.599595, 0.602427, 0.606036, 0.60908, 0.611135, 0.61243" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 320;
      capacitance : 0.469663;
      rise_capacitance : 0.46958;
      fall_capacitance : 0.469663;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "!D";
        rise_constraint (mpw_constraint_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "27.5, 28, 29, 40, 80, 160, 320" \
          );
        }
        fall_constraint (mpw_constraint_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "24.5, 25, 28, 40, 80, 160, 320" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "D";
        rise_constraint (mpw_constraint_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "36.5, 36.5, 37.5, 42, 80, 160, 320" \
          );
        }
        fall_constraint (mpw_constraint_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "18.5, 20, 25, 40, 80, 160, 320" \
          );
        }
      }
      internal_power () {
        when : "(!D * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.242269, 0.239243, 0.234693, 0.230403, 0.229935, 0.237155, 0.260142" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.361137, 0.357623, 0.353195, 0.349382, 0.349861, 0.35883, 0.384465" \
          );
        }
      }
      internal_power () {
        when : "(!D * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.352545, 0.349514, 0.344958, 0.340667, 0.340184, 0.347379, 0.370338" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.250649, 0.247141, 0.24272, 0.238904, 0.239393, 0.248374, 0.274019" \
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
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.584584, 0.580986, 0.576453, 0.572383, 0.571329, 0.57812, 0.601324" \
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
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.458374, 0.455094, 0.45081, 0.446939, 0.446072, 0.452984, 0.476238" \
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
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.492376, 0.488757, 0.483623, 0.478341, 0.47755, 0.486864, 0.516141" \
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
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.393575, 0.389939, 0.384765, 0.379424, 0.378546, 0.387786, 0.417014" \
          );
        }
      }
      internal_power () {
        when : "(D * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.245855, 0.243086, 0.238959, 0.234765, 0.23424, 0.241304, 0.264014" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.354273, 0.350854, 0.346569, 0.342919, 0.343575, 0.352621, 0.378266" \
          );
        }
      }
      internal_power () {
        when : "(D * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.350409, 0.34764, 0.343509, 0.339319, 0.338789, 0.34585, 0.368553" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.249712, 0.246294, 0.242013, 0.238366, 0.239022, 0.248076, 0.273722" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 320;
      capacitance : 0.55991;
      rise_capacitance : 0.55991;
      fall_capacitance : 0.545077;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "10.654, 9.133, 7.117, 4.125, 0.265, -4.882, -11.81", \
            "12.12, 10.599, 8.582, 5.216, 1.357, -3.475, -10.402", \
            "14.449, 12.525, 10.223, 7.348, 3.488, -1.834, -8.4", \
            "18.332, 16.408, 14.106, 10.74, 6.88, 1.559, -5.498", \
            "23.993, 22.069, 19.277, 15.422, 11.248, 5.927, -1.129", \
            "31.977, 30.446, 27.164, 22.818, 17.187, 11.43, 4.183", \
            "42.861, 40.84, 37.558, 32.723, 26.144, 19.098, 10.728" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "2.861, 1.442, -1.716, -7.981, -17.318, -30.137, -46.633", \
            "4.058, 2.639, -0.519, -6.784, -16.121, -28.94, -45.436", \
            "6.337, 4.919, 1.761, -4.504, -13.842, -26.66, -43.646", \
            "10.778, 8.933, 5.775, 0, -9.827, -23.136, -40.122", \
            "17.618, 16.264, 13.106, 6.841, -2.987, -17.018, -35.139", \
            "28.257, 26.412, 23.254, 16.989, 7.161, -6.988, -27.055", \
            "42.98, 41.135, 37.487, 31.222, 21.395, 6.911, -14.221" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-3.884, -2.93, -1.316, 1.371, 4.667, 9.305, 15.619", \
            "-4.878, -4.206, -2.592, 0.095, 3.392, 8.029, 14.343", \
            "-7.206, -6.043, -4.429, -1.743, 1.554, 6.191, 12.506", \
            "-10.37, -9.208, -7.104, -5, -1.362, 3.275, 9.589", \
            "-14.668, -12.996, -11.382, -8.312, -4.863, -0.226, 6.089", \
            "-20.337, -19.155, -16.82, -13.751, -9.812, -4.684, 1.416", \
            "-27.734, -26.552, -24.217, -21.148, -16.719, -11.591, -5.002" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "11.759, 12.915, 15.834, 21.468, 29.643, 40.682, 55.945", \
            "10.114, 11.759, 14.678, 20.312, 28.487, 39.526, 54.79", \
            "7.889, 9.534, 12.453, 18.087, 26.262, 37.957, 52.73", \
            "5.664, 7.309, 10.228, 15.862, 24.037, 35.732, 50.505", \
            "2.551, 3.706, 6.625, 12.856, 21.522, 33.216, 48.969", \
            "-2.107, -0.951, 1.968, 8.199, 17.844, 30.778, 47.022", \
            "-8.113, -7.447, -5.018, 0.723, 11.348, 25.679, 43.486" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0406731, -0.0410354, -0.0412769, -0.0414291, -0.0415061, -0.0415576, -0.0415887" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.043534, 0.0431791, 0.0429338, 0.0427518, 0.0426286, 0.0425544, 0.0425215" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0665129, 0.0665014, 0.0665511, 0.0666743, 0.0668878, 0.067102, 0.0673246" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0637203, -0.0644381, -0.0649947, -0.065449, -0.0658297, -0.0661496, -0.0664258" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.134266, 0.132644, 0.130988, 0.12989, 0.131015, 0.13993, 0.170568" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.236905, 0.234978, 0.233184, 0.231993, 0.23368, 0.245308, 0.280419" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.268915, 0.2673, 0.26566, 0.264569, 0.265712, 0.274654, 0.305335" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.102284, 0.100355, 0.0985509, 0.0973444, 0.099015, 0.110619, 0.145687" \
          );
        }
      }
    }
  }
}
