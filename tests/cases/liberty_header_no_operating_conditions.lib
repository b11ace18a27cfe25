/* Header case of odcw corners, written for the tests: the header has no
   operating_conditions group. */
library ("case_ss_n20C_1v50") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ps";
    voltage_unit : "1mV";
    current_unit : "1uA";
    leakage_power_unit : "1pW";
    pulling_resistance_unit : "1ohm";
    capacitive_load_unit (1, "ff");
    default_operating_conditions : "ss_n20C_1v50";
    nom_process : 1.2;
    nom_voltage : 1500;
    nom_temperature : -20;
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 45;
    output_threshold_pct_rise : 55;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 10;
    slew_lower_threshold_pct_fall : 30;
    slew_upper_threshold_pct_rise : 90;
    slew_upper_threshold_pct_fall : 70;
    slew_derate_from_library : 0.6;
    k_volt_cell_rise : 0.25;
    k_temp_cell_fall : 0.0015;

    cell ("case_cell") {
        this body is never read {{{
