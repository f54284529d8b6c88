library ("sg13g2_stdcell_fast_1p32V_m40C") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 1.32;
  voltage_map ("VDD", 1.32);
  voltage_map ("VSS", 0);
}
