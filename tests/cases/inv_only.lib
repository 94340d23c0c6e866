/* inv_only.lib: a made-up test library for the CLASH Yosys gate, with no
   flop or latch cell at all (one inverter).  All numbers were invented
   for the tests; nothing was copied from the kit's Liberty files. */
library (clash_inv_only) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, ff);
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
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 100");
    index_2 ("1, 10");
  }
  cell (INVx1_TEST) {
    area : 0.1;
    pin (A) {
      direction : input;
      capacitance : 0.5;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ("10, 30", "20, 40");
        }
        rise_transition (delay_2x2) {
          values ("8, 40", "12, 44");
        }
        cell_fall (delay_2x2) {
          values ("9, 27", "18, 36");
        }
        fall_transition (delay_2x2) {
          values ("7, 35", "11, 39");
        }
      }
    }
  }
}
