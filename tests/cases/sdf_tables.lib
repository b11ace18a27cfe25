/*
 Test library of odcw's SDF tests, written for them: made-up tables whose corners all differ,
 so that a lookup on the wrong axis, edge or interval gives another value.
*/
library ("sdf_tables") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit(1.0000000000, "pf");
    nom_process : 1.0000000000;
    nom_temperature : 25.0000000000;
    nom_voltage : 1.8000000000;
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;
    lu_table_template ("constraint_3_0_1") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3");
    }
    lu_table_template ("constraint_3_2") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2");
    }
    cell ("sdf_tables_cell") {
        area : 1.0;
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.002;
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                when : "EN";
                sdf_cond : "enabled";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.01, 0.1, 0.5");
                    values("0.20, 0.26, 0.50");
                }
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.01, 0.1, 0.5");
                    values("0.12, 0.15, 0.30");
                }
            }
        }
        pin ("EN") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("RESET_B") {
            direction : "input";
            capacitance : 0.002;
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                rise_constraint ("constraint_3_2") {
                    index_1("0.01, 0.2, 0.6");
                    index_2("0.02, 0.3");
                    values("-0.10, -0.05", "-0.14, -0.08", "-0.30, -0.20");
                }
            }
        }
    }
}
