library (cases) {
  time_unit : "1ns";
  leakage_power_unit : "1nW";
  cell (sg13g2_buf_1) {
    area : 5.4432;
    cell_leakage_power : 100.0;
    leakage_power () {
      value : 90.0;
      when : "A";
    }
  }
  cell ("sg13g2_inv_1") {
    cell_leakage_power : 50;
  }
  cell (sg13g2_dfrbpq_1) {
    cell_leakage_power : 5.0e2;
  }
  cell (sg13g2_fill_1) {
    cell_leakage_power : 0;
  }
}
