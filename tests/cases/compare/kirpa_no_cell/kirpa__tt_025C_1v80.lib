/* Header of the KIRPA tt library with no cell, for the kit comparison tests */

/* Corner tt, 1.8 V, 25 C, measured on the netlists
   that signoff extract writes. Delays run between the 50 % points. A slew is
   taken from 20 to 80 % and every input edge is a straight ramp from rail
   to rail, so an input slew s spans s x 100 / (80 - 20). Internal energy
   leaves out leakage and the CV2 that a rising output draws for its load. */
library (kirpa__tt_025C_1v80) {
  technology : cmos;
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 0.8;
  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;
  default_operating_conditions : kirpa__tt_025C_1v80;
  voltage_map (VDD, 1.8);
  voltage_map (VSS, 0);
  operating_conditions (kirpa__tt_025C_1v80) {
    process : 1;
    voltage : 1.8;
    temperature : 25;
  }
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.02, 0.05, 0.1, 0.2, 0.4, 0.8" \
    );
    index_2 ( \
      "0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.04" \
    );
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.02, 0.05, 0.1, 0.2, 0.4, 0.8" \
    );
    index_2 ( \
      "0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.04" \
    );
  }
}
