library (unclosed) {
  time_unit : "1ns";
  cell (inv_x1) {
    area : 12.9024;
