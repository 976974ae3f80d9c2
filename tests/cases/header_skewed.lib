library ("otdrift_skewed_tt_025C_1v80") { /* Test header written for Otdrift's tests, not taken from the kit */
  /*
   * Every rise threshold differs from its fall threshold, and the slew derate
   * is 0.5, so that a bench which mixes up the edges or the derate reads
   * differently from the hand values.
   *
   * Both slew pairs span 60% of the swing (10% to 70% rising, 30% to 90%
   * falling), so one straight ramp serves both input edges. A library slew is
   * the time between the slew thresholds divided by the derate, so the ramp
   * runs its whole swing in slew * 0.5 / 0.6, which is slew / 1.2.
   */
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1.0, "pf");
  default_max_transition : 1.5;
  nom_process : 1.0;
  nom_voltage : 1.8;
  nom_temperature : 25.0;
  input_threshold_pct_rise : 40.0;
  input_threshold_pct_fall : 60.0;
  output_threshold_pct_rise : 30.0;
  output_threshold_pct_fall : 70.0;
  slew_lower_threshold_pct_rise : 10.0;
  slew_upper_threshold_pct_rise : 70.0;
  slew_lower_threshold_pct_fall : 30.0;
  slew_upper_threshold_pct_fall : 90.0;
  slew_derate_from_library : 0.5;
  default_operating_conditions : "tt_025C_1v80";
  operating_conditions ("tt_025C_1v80") {
    process : 1.0;
    voltage : 1.8;
    temperature : 25.0;
  }
  voltage_map ("VPWR", 1.8);
  voltage_map ("VGND", 0.0);
  voltage_map ("VPB", 1.8);
  voltage_map ("VNB", 0.0);
  lu_table_template ("driver_waveform_template") {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("1, 2, 3, 4");
    index_2 ("1, 2, 3");
  }
  normalized_driver_waveform ("driver_waveform_template") {
    driver_waveform_name : "ramp";
    index_1 ("0.01, 0.1, 0.5, 1.5");
    index_2 ("0, 0.5, 1");
    values ("0, 0.0041666667, 0.0083333333", \
            "0, 0.041666667, 0.083333333", \
            "0, 0.20833333, 0.41666667", \
            "0, 0.625, 1.25");
  }
  cell ("header_end") {
  }
}
