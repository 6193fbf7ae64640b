/* stand-in Liberty: mx2 with internal_power groups that carry a related_pin and a when */
library ("small") {
    input_threshold_pct_rise : 50.0;
    cell ("mx2") {
        pin ("X") {
            direction : "output";
            internal_power () {
                related_pin : "A";
                when : "S";
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!S";
                cell_rise ("del_1_7_7") { values ("1, 2"); }
            }
            timing () {
                related_pin : "S";
                timing_sense : "positive_unate";
                when : "!A&B";
            }
            timing () {
                related_pin : "B";
                timing_type : "three_state_enable";
            }
            timing () {
                related_pin : "B";
            }
        }
    }
}
