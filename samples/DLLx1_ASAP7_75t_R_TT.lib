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
            "34.7065, 53.5592, 123.825", \
            "43.7008, 62.5644, 132.836", \
            "65.8754, 84.885, 155.213" \
          );
        }
        rise_transition (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1.44, 5.76, 23.04");
          values ( \
            "18.9636, 56.1881, 208.372", \
            "18.9802, 56.19, 208.372", \
            "19.5293, 56.4577, 208.415" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1.44, 5.76, 23.04");
          values ( \
            "48.9014, 65.5888, 124.909", \
            "57.8208, 74.5094, 133.827", \
            "78.8576, 95.5552, 154.862" \
          );
        }
        fall_transition (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1.44, 5.76, 23.04");
          values ( \
            "16.8234, 45.3779, 162.627", \
            "16.8221, 45.377, 162.626", \
            "16.8245, 45.373, 162.624" \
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
            "27.4895, 46.2797, 116.56", \
            "33.7669, 52.5835, 122.89", \
            "50.7218, 70.0536, 140.577" \
          );
        }
        rise_transition (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1.44, 5.76, 23.04");
          values ( \
            "18.9131, 56.0921, 208.351", \
            "19.0389, 56.126, 208.354", \
            "21.1465, 57.2879, 208.684" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1.44, 5.76, 23.04");
          values ( \
            "30.8585, 47.5948, 106.894", \
            "37.3986, 54.1564, 113.478", \
            "56.2686, 73.8789, 133.498" \
          );
        }
        fall_transition (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1.44, 5.76, 23.04");
          values ( \
            "16.8931, 45.3969, 162.6", \
            "16.9626, 45.4168, 162.601", \
            "19.5588, 47.133, 163.144" \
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
            "0.534208, 0.541457, 0.54362", \
            "0.523908, 0.53145, 0.533855", \
            "0.529224, 0.537397, 0.541485" \
          );
        }
        fall_power (power_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1.44, 5.76, 23.04");
          values ( \
            "0.603526, 0.610228, 0.614603", \
            "0.596358, 0.603081, 0.607366", \
            "0.607463, 0.614404, 0.6183" \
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
            "0.435862, 0.443132, 0.445739", \
            "0.425582, 0.433139, 0.435974", \
            "0.430969, 0.439152, 0.443534" \
          );
        }
        fall_power (power_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1.44, 5.76, 23.04");
          values ( \
            "0.47698, 0.483591, 0.487585", \
            "0.469801, 0.47643, 0.48034", \
            "0.480809, 0.487651, 0.491225" \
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
            "0.253088, 0.260505, 0.26348", \
            "0.248448, 0.256172, 0.25998", \
            "0.250369, 0.257306, 0.263305" \
          );
        }
        fall_power (power_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1.44, 5.76, 23.04");
          values ( \
            "0.355953, 0.363251, 0.36715", \
            "0.350921, 0.358533, 0.363177", \
            "0.357049, 0.363776, 0.370237" \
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
            "0.39039, 0.397831, 0.401212", \
            "0.385787, 0.393533, 0.397708", \
            "0.387733, 0.394681, 0.400998" \
          );
        }
        fall_power (power_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1.44, 5.76, 23.04");
          values ( \
            "0.220125, 0.227314, 0.23086", \
            "0.215057, 0.222568, 0.226835", \
            "0.221154, 0.227811, 0.233905" \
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
      capacitance : 0.470321;
      rise_capacitance : 0.470321;
      fall_capacitance : 0.470273;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "!D";
        fall_constraint (mpw_constraint_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "24, 40, 160" \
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
            "20.5, 40, 160" \
          );
        }
      }
      internal_power () {
        when : "(!D * !Q)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "0.173248, 0.164546, 0.17373" \
          );
        }
        fall_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "0.29625, 0.288543, 0.300032" \
          );
        }
      }
      internal_power () {
        when : "(!D * !Q)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "0.283415, 0.274716, 0.283856" \
          );
        }
        fall_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "0.185683, 0.177994, 0.189526" \
          );
        }
      }
      internal_power () {
        when : "(D * Q)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "0.181044, 0.173229, 0.182061" \
          );
        }
        fall_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "0.28208, 0.274767, 0.286861" \
          );
        }
      }
      internal_power () {
        when : "(D * Q)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "0.285531, 0.277724, 0.286573" \
          );
        }
        fall_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "0.177855, 0.170536, 0.18261" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 160;
      capacitance : 0.557351;
      rise_capacitance : 0.557351;
      fall_capacitance : 0.541999;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("10, 40, 160");
          values ( \
            "12.395, 10.925, 14.137", \
            "18.873, 15.893, 16.383", \
            "34.584, 29.893, 23.933" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("10, 40, 160");
          values ( \
            "4.852, -2.993, -21.36", \
            "11.264, 3.419, -15.717", \
            "30.77, 21.658, 1.274" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        related_pg_pin : VDD;
        rise_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "-0.0412244, -0.0416157, -0.0417546" \
          );
        }
        fall_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "0.0430122, 0.0425768, 0.0423587" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        related_pg_pin : VSS;
        rise_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "0.0646348, 0.0648193, 0.0652575" \
          );
        }
        fall_power (passive_power_template_3x1) {
          index_1 ("10, 40, 160");
          values ( \
            "-0.0629265, -0.0639579, -0.0646947" \
          );
        }
      }
    }
  }
}
