/*
 strobe_incident: the eFuse STROBE incident case, written by the odcw project for its OpenSTA study.
 The STROBE pulse widths, their when strings and sdf_cond names are the incident's (read mode
 142.457 ns, program mode 11000 ns), not a characterisation. The D setup_falling value (0.5 ns) and
 the input pin capacitance (0.002 pF) are plain made-up values that only let the tools read the cells.
*/
library ("strobe_incident") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    default_operating_conditions : "tt_025C_1v80";
    input_threshold_pct_fall : 50;
    input_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    slew_lower_threshold_pct_fall : 20;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_upper_threshold_pct_rise : 80;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        voltage : 1.8;
        temperature : 25;
    }
    cell ("strobe_incident_pin") {
        area : 0;
        latch ("IQ", "IQ_N") {
            enable : "STROBE&(RDEN|PGMEN)";
            data_in : "D";
        }
        pin ("STROBE") {
            direction : "input";
            clock : "true";
            capacitance : 0.002;
            min_pulse_width () {
                constraint_high : 142.457;
                when : "RDEN&!PGMEN";
                sdf_cond : "check_read_start";
            }
            min_pulse_width () {
                constraint_high : 11000;
                when : "!RDEN&PGMEN";
                sdf_cond : "check_pgm_start";
            }
        }
        pin ("RDEN") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("PGMEN") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
    cell ("strobe_incident_arc") {
        area : 0;
        latch ("IQ", "IQ_N") {
            enable : "STROBE&(RDEN|PGMEN)";
            data_in : "D";
        }
        pin ("STROBE") {
            direction : "input";
            clock : "true";
            capacitance : 0.002;
            timing () {
                related_pin : "STROBE";
                timing_type : "min_pulse_width";
                when : "RDEN&!PGMEN";
                sdf_cond : "check_read_start";
                rise_constraint (scalar) {
                    values ("142.457");
                }
            }
            timing () {
                related_pin : "STROBE";
                timing_type : "min_pulse_width";
                when : "!RDEN&PGMEN";
                sdf_cond : "check_pgm_start";
                rise_constraint (scalar) {
                    values ("11000");
                }
            }
        }
        pin ("RDEN") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("PGMEN") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
    cell ("strobe_incident_setup") {
        area : 0;
        latch ("IQ", "IQ_N") {
            enable : "STROBE&(RDEN|PGMEN)";
            data_in : "D";
        }
        pin ("STROBE") {
            direction : "input";
            clock : "true";
            capacitance : 0.002;
            timing () {
                related_pin : "STROBE";
                timing_type : "min_pulse_width";
                when : "RDEN&!PGMEN";
                sdf_cond : "check_read_start";
                rise_constraint (scalar) {
                    values ("142.457");
                }
            }
            timing () {
                related_pin : "STROBE";
                timing_type : "min_pulse_width";
                when : "!RDEN&PGMEN";
                sdf_cond : "check_pgm_start";
                rise_constraint (scalar) {
                    values ("11000");
                }
            }
        }
        pin ("RDEN") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("PGMEN") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.002;
            timing () {
                related_pin : "STROBE";
                timing_type : "setup_falling";
                rise_constraint (scalar) {
                    values ("0.5");
                }
                fall_constraint (scalar) {
                    values ("0.5");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
}
