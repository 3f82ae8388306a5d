/* zapla flow/run_block.py: characterised from block_fsm.pla, sha256 2865553da68396a66852522b0eb0fdc7e9ba52ba94c30d797232b11f52503d38 */
/* zapla_block_fsm at typ_1p20V_25C: from zapla.pla.macro_char on the extracted macro; CLK->OUT and
   OUT transitions are the worst over every truth-table row at 0.01 pF and 0.05 ns
   input ramps; pin capacitance is the charge over a rising edge / VDD (the largest seen);
   setup and hold are the margins the truth-table run proves, not minima.
   Generated; do not edit. */
library (zapla_block_fsm_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
  cell (zapla_block_fsm) {
    area : 3240.46;
    dont_touch : true;
    pin (VDD) { direction : inout; }
    pin (VSS) { direction : inout; }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.2437;
    }
    pin (IN0) {
      direction : input;
      capacitance : 0.0034;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("1.2500"); }
        fall_constraint (scalar) { values ("1.2500"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("1.2500"); }
        fall_constraint (scalar) { values ("1.2500"); }
      }
    }
    pin (IN1) {
      direction : input;
      capacitance : 0.0034;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("1.2500"); }
        fall_constraint (scalar) { values ("1.2500"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("1.2500"); }
        fall_constraint (scalar) { values ("1.2500"); }
      }
    }
    pin (IN2) {
      direction : input;
      capacitance : 0.0034;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("1.2500"); }
        fall_constraint (scalar) { values ("1.2500"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("1.2500"); }
        fall_constraint (scalar) { values ("1.2500"); }
      }
    }
    pin (IN3) {
      direction : input;
      capacitance : 0.0035;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("1.2500"); }
        fall_constraint (scalar) { values ("1.2500"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("1.2500"); }
        fall_constraint (scalar) { values ("1.2500"); }
      }
    }
    pin (IN4) {
      direction : input;
      capacitance : 0.0029;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("1.2500"); }
        fall_constraint (scalar) { values ("1.2500"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("1.2500"); }
        fall_constraint (scalar) { values ("1.2500"); }
      }
    }
    pin (IN5) {
      direction : input;
      capacitance : 0.0029;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("1.2500"); }
        fall_constraint (scalar) { values ("1.2500"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("1.2500"); }
        fall_constraint (scalar) { values ("1.2500"); }
      }
    }
    pin (IN6) {
      direction : input;
      capacitance : 0.0029;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("1.2500"); }
        fall_constraint (scalar) { values ("1.2500"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("1.2500"); }
        fall_constraint (scalar) { values ("1.2500"); }
      }
    }
    pin (IN7) {
      direction : input;
      capacitance : 0.0029;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("1.2500"); }
        fall_constraint (scalar) { values ("1.2500"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("1.2500"); }
        fall_constraint (scalar) { values ("1.2500"); }
      }
    }
    pin (IN8) {
      direction : input;
      capacitance : 0.0035;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("1.2500"); }
        fall_constraint (scalar) { values ("1.2500"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("1.2500"); }
        fall_constraint (scalar) { values ("1.2500"); }
      }
    }
    pin (OUT0) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (scalar) { values ("0.2493"); }
        cell_fall (scalar) { values ("0.3388"); }
        rise_transition (scalar) { values ("0.0786"); }
        fall_transition (scalar) { values ("0.0657"); }
      }
    }
    pin (OUT1) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (scalar) { values ("0.2493"); }
        cell_fall (scalar) { values ("0.3388"); }
        rise_transition (scalar) { values ("0.0786"); }
        fall_transition (scalar) { values ("0.0657"); }
      }
    }
    pin (OUT2) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (scalar) { values ("0.2493"); }
        cell_fall (scalar) { values ("0.3388"); }
        rise_transition (scalar) { values ("0.0786"); }
        fall_transition (scalar) { values ("0.0657"); }
      }
    }
    pin (OUT3) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (scalar) { values ("0.2493"); }
        cell_fall (scalar) { values ("0.3388"); }
        rise_transition (scalar) { values ("0.0786"); }
        fall_transition (scalar) { values ("0.0657"); }
      }
    }
    pin (OUT4) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (scalar) { values ("0.2493"); }
        cell_fall (scalar) { values ("0.3388"); }
        rise_transition (scalar) { values ("0.0786"); }
        fall_transition (scalar) { values ("0.0657"); }
      }
    }
    pin (OUT5) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (scalar) { values ("0.2493"); }
        cell_fall (scalar) { values ("0.3388"); }
        rise_transition (scalar) { values ("0.0786"); }
        fall_transition (scalar) { values ("0.0657"); }
      }
    }
    pin (OUT6) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (scalar) { values ("0.2493"); }
        cell_fall (scalar) { values ("0.3388"); }
        rise_transition (scalar) { values ("0.0786"); }
        fall_transition (scalar) { values ("0.0657"); }
      }
    }
  }
}
