library (kirpa__tt_025C_1v80) {
  default_max_transition : 0.8;
  cell (kirpa_and2_1) {
    area : 46.76
