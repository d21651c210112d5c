library (arquet_typ_1p20V_25C) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (arq_pg_dcvspg_1) {
    area : 26.6112;
    pin (A) {
      direction : input
      capacitance : 0.004
