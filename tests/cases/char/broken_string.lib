library (broken) {
  time_unit : "1ns;
}
