/* Header case of odcw corners, written for the tests: the file ends inside the header,
   before nom_process and before any cell. */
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
    operating_conditions ("ss_n20C_1v50") {
        process : 1.2;
        voltage : 1500;
        temperature : -20;
    }
    operating_conditions ("ss_n20C_1v40") {
        process : 1.2;
        voltage : 1400;
        temperature : -20;
    }
