/* stand-in Liberty: inv_1 of the study Liberty and the A arcs of ptxor2_1 of liberty/ufpac__tt_025C_1v80.lib, at tt */
library ("arcs") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.000000000, "pf");
    pulling_resistance_unit : "1kohm";
    input_threshold_pct_rise : 50.00000000;
    input_threshold_pct_fall : 50.00000000;
    output_threshold_pct_rise : 50.00000000;
    output_threshold_pct_fall : 50.00000000;
    slew_lower_threshold_pct_rise : 20.00000000;
    slew_lower_threshold_pct_fall : 20.00000000;
    slew_upper_threshold_pct_rise : 80.00000000;
    slew_upper_threshold_pct_fall : 80.00000000;
    slew_derate_from_library : 1.000000000;
    nom_process : 1.000000000;
    nom_voltage : 1.800000000;
    nom_temperature : 25.00000000;
    operating_conditions ("tt_025C_1v80") {
        process : 1.000000000;
        voltage : 1.800000000;
        temperature : 25.00000000;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VPWR", 1.800000000);
    voltage_map ("VGND", 0.000000000);
    voltage_map ("VPB", 1.800000000);
    voltage_map ("VNB", 0.000000000);
    in_place_swap_mode : "match_footprint";
    default_max_transition : 1.500000000;
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.753600000;
        cell_footprint : "sky130_fd_sc_hd__inv";
        cell_leakage_power : 0.001459569000;
        pin ("A") {
            direction : "input";
            capacitance : 0.002423210000;
            rise_capacitance : 0.002423210000;
            fall_capacitance : 0.002422980000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.1812840000;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.01000000000, 0.02305060000, 0.05313290000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2 ("0.0005000000000, 0.001335170000, 0.003565330000, 0.009520620000, 0.02542320000, 0.06788830000, 0.1812840000");
                    values ("0.02488300000, 0.03161700000, 0.04881700000, 0.09315200000, 0.2103840000, 0.5230190000, 1.357510000", \
                            "0.03021400000, 0.03682200000, 0.05405400000, 0.09877800000, 0.2160590000, 0.5287720000, 1.363390000", \
                            "0.04396300000, 0.05036800000, 0.06729500000, 0.1120310000, 0.2298520000, 0.5424740000, 1.377180000", \
                            "0.06820400000, 0.07845000000, 0.09932800000, 0.1437570000, 0.2616260000, 0.5748320000, 1.409840000", \
                            "0.1078640000, 0.1243900000, 0.1577120000, 0.2175780000, 0.3359390000, 0.6491250000, 1.484410000", \
                            "0.1741500000, 0.2001360000, 0.2534830000, 0.3493500000, 0.5078220000, 0.8214860000, 1.656390000", \
                            "0.2935880000, 0.3320670000, 0.4136190000, 0.5657320000, 0.8191530000, 1.221460000, 2.054540000");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.01000000000, 0.02305060000, 0.05313290000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2 ("0.0005000000000, 0.001335170000, 0.003565330000, 0.009520620000, 0.02542320000, 0.06788830000, 0.1812840000");
                    values ("0.02019900000, 0.02896900000, 0.05236600000, 0.1148480000, 0.2816660000, 0.7270400000, 1.916350000", \
                            "0.02020200000, 0.02896800000, 0.05237100000, 0.1148480000, 0.2816670000, 0.7270610000, 1.916350000", \
                            "0.02358300000, 0.03070400000, 0.05237600000, 0.1148420000, 0.2816620000, 0.7270580000, 1.916350000", \
                            "0.03747200000, 0.04449400000, 0.06076100000, 0.1157540000, 0.2816540000, 0.7270490000, 1.916350000", \
                            "0.06180300000, 0.07220400000, 0.09348500000, 0.1375390000, 0.2836290000, 0.7270500000, 1.916350000", \
                            "0.1019070000, 0.1191660000, 0.1531680000, 0.2133280000, 0.3317340000, 0.7292480000, 1.916350000", \
                            "0.1676700000, 0.1947820000, 0.2507990000, 0.3490410000, 0.5076630000, 0.8268940000, 1.917010000");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01000000000, 0.02305060000, 0.05313290000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2 ("0.0005000000000, 0.001335170000, 0.003565330000, 0.009520620000, 0.02542320000, 0.06788830000, 0.1812840000");
                    values ("0.01369700000, 0.01657300000, 0.02393100000, 0.04305400000, 0.09410200000, 0.2304750000, 0.5946040000", \
                            "0.01826200000, 0.02126700000, 0.02872400000, 0.04804300000, 0.09885400000, 0.2349990000, 0.5991460000", \
                            "0.02482600000, 0.02968900000, 0.03961400000, 0.05942000000, 0.1105200000, 0.2465240000, 0.6106760000", \
                            "0.03210000000, 0.03982700000, 0.05557700000, 0.08419000000, 0.1370940000, 0.2733210000, 0.6374760000", \
                            "0.03652500000, 0.04885600000, 0.07393700000, 0.1192640000, 0.1952930000, 0.3347250000, 0.6986420000", \
                            "0.02744900000, 0.04705600000, 0.08702700000, 0.1592000000, 0.2792940000, 0.4729820000, 0.8399960000", \
                            "-0.02238200000, 0.008252000000, 0.07124100000, 0.1858950000, 0.3769160000, 0.6818560000, 1.166150000");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.01000000000, 0.02305060000, 0.05313290000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2 ("0.0005000000000, 0.001335170000, 0.003565330000, 0.009520620000, 0.02542320000, 0.06788830000, 0.1812840000");
                    values ("0.008100000000, 0.01163200000, 0.02105700000, 0.04622000000, 0.1134810000, 0.2928910000, 0.7717740000", \
                            "0.009489000000, 0.01237700000, 0.02108800000, 0.04623000000, 0.1134460000, 0.2928570000, 0.7717800000", \
                            "0.01542000000, 0.01859700000, 0.02549700000, 0.04706900000, 0.1134760000, 0.2928930000, 0.7717790000", \
                            "0.02610200000, 0.03080600000, 0.04057200000, 0.05944200000, 0.1156880000, 0.2928870000, 0.7717790000", \
                            "0.04518000000, 0.05252400000, 0.06736600000, 0.09475900000, 0.1445070000, 0.2966230000, 0.7717580000", \
                            "0.07937700000, 0.09104200000, 0.1144030000, 0.1563720000, 0.2282810000, 0.3579810000, 0.7759490000", \
                            "0.1423000000, 0.1607190000, 0.1978140000, 0.2639660000, 0.3741870000, 0.5567070000, 0.8995780000");
                }
            }
        }
    }
    cell ("ptxor2_1") {
        area : 8.758400000;
        cell_footprint : "ptxor2";
        cell_leakage_power : 0.008950086000;
        pin ("A") {
            direction : "input";
            capacitance : 0.006998000000;
            rise_capacitance : 0.006998000000;
            fall_capacitance : 0.006996500000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.003435080000;
            rise_capacitance : 0.003435080000;
            fall_capacitance : 0.003435040000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!B) | (!A&B)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.07691430000;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!B";
                sdf_cond : "B==1'b0";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.01000000000, 0.02305060000, 0.05313290000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2 ("0.0005000000000, 0.001157380000, 0.002679060000, 0.006201380000, 0.01435470000, 0.03322770000, 0.07691430000");
                    values ("0.09570800000, 0.1041590000, 0.1224330000, 0.1625130000, 0.2524030000, 0.4572410000, 0.9285930000", \
                            "0.1005300000, 0.1089840000, 0.1272710000, 0.1674030000, 0.2573440000, 0.4617440000, 0.9331930000", \
                            "0.1108690000, 0.1193190000, 0.1375750000, 0.1776100000, 0.2675370000, 0.4721340000, 0.9433210000", \
                            "0.1303330000, 0.1387410000, 0.1568870000, 0.1967100000, 0.2865230000, 0.4916340000, 0.9630970000", \
                            "0.1593550000, 0.1681080000, 0.1866980000, 0.2269530000, 0.3167790000, 0.5219020000, 0.9938620000", \
                            "0.1958720000, 0.2052610000, 0.2245530000, 0.2650030000, 0.3548690000, 0.5607650000, 1.032740000", \
                            "0.2201900000, 0.2317540000, 0.2537280000, 0.2959910000, 0.3857910000, 0.5907640000, 1.063690000");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.01000000000, 0.02305060000, 0.05313290000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2 ("0.0005000000000, 0.001157380000, 0.002679060000, 0.006201380000, 0.01435470000, 0.03322770000, 0.07691430000");
                    values ("0.03381700000, 0.04334900000, 0.06564300000, 0.1185160000, 0.2430870000, 0.5328620000, 1.203910000", \
                            "0.03383300000, 0.04335600000, 0.06565500000, 0.1185190000, 0.2430850000, 0.5328530000, 1.203910000", \
                            "0.03383100000, 0.04335500000, 0.06566200000, 0.1185240000, 0.2430900000, 0.5328640000, 1.203910000", \
                            "0.03396600000, 0.04345100000, 0.06570900000, 0.1185380000, 0.2430860000, 0.5328530000, 1.203900000", \
                            "0.03620200000, 0.04563900000, 0.06771800000, 0.1200820000, 0.2436970000, 0.5328510000, 1.203910000", \
                            "0.04107400000, 0.05002500000, 0.07101100000, 0.1219010000, 0.2451940000, 0.5342880000, 1.204190000", \
                            "0.05431900000, 0.06267900000, 0.08143800000, 0.1279600000, 0.2469620000, 0.5350770000, 1.205940000");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01000000000, 0.02305060000, 0.05313290000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2 ("0.0005000000000, 0.001157380000, 0.002679060000, 0.006201380000, 0.01435470000, 0.03322770000, 0.07691430000");
                    values ("0.1454540000, 0.1529890000, 0.1668370000, 0.1906800000, 0.2317840000, 0.3084920000, 0.4668400000", \
                            "0.1498000000, 0.1573380000, 0.1712000000, 0.1950860000, 0.2363430000, 0.3125320000, 0.4707810000", \
                            "0.1619500000, 0.1694730000, 0.1833190000, 0.2072280000, 0.2485840000, 0.3249790000, 0.4830760000", \
                            "0.1932550000, 0.2007340000, 0.2145350000, 0.2384620000, 0.2799290000, 0.3565730000, 0.5148800000", \
                            "0.2653700000, 0.2728940000, 0.2867890000, 0.3109110000, 0.3526930000, 0.4298510000, 0.5886270000", \
                            "0.3876600000, 0.3962940000, 0.4119860000, 0.4385840000, 0.4833300000, 0.5634710000, 0.7233510000", \
                            "0.5885420000, 0.5994640000, 0.6186730000, 0.6498060000, 0.6997540000, 0.7848930000, 0.9489770000");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.01000000000, 0.02305060000, 0.05313290000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2 ("0.0005000000000, 0.001157380000, 0.002679060000, 0.006201380000, 0.01435470000, 0.03322770000, 0.07691430000");
                    values ("0.03543600000, 0.03966800000, 0.04823100000, 0.06568000000, 0.1021480000, 0.1832280000, 0.3771320000", \
                            "0.03545200000, 0.03968400000, 0.04824400000, 0.06568500000, 0.1021530000, 0.1832920000, 0.3771240000", \
                            "0.03546800000, 0.03970800000, 0.04827900000, 0.06571800000, 0.1021470000, 0.1832730000, 0.3771650000", \
                            "0.03546700000, 0.03974100000, 0.04835500000, 0.06579800000, 0.1021830000, 0.1832670000, 0.3771380000", \
                            "0.03698300000, 0.04107600000, 0.04943500000, 0.06655000000, 0.1026250000, 0.1834780000, 0.3771930000", \
                            "0.04625200000, 0.05020100000, 0.05823800000, 0.07477800000, 0.1100350000, 0.1889510000, 0.3793260000", \
                            "0.06653800000, 0.06970000000, 0.07632400000, 0.09100300000, 0.1242510000, 0.2007690000, 0.3881160000");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "B";
                sdf_cond : "B==1'b1";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.01000000000, 0.02305060000, 0.05313290000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2 ("0.0005000000000, 0.001157380000, 0.002679060000, 0.006201380000, 0.01435470000, 0.03322770000, 0.07691430000");
                    values ("0.05527900000, 0.06297400000, 0.08025000000, 0.1192830000, 0.2080830000, 0.4122120000, 0.8830210000", \
                            "0.05996400000, 0.06761000000, 0.08478800000, 0.1237510000, 0.2126490000, 0.4167900000, 0.8877350000", \
                            "0.07204900000, 0.07959400000, 0.09659700000, 0.1353650000, 0.2241720000, 0.4280790000, 0.8988650000", \
                            "0.1021310000, 0.1100920000, 0.1271380000, 0.1656440000, 0.2542450000, 0.4584170000, 0.9296830000", \
                            "0.1554650000, 0.1685170000, 0.1939990000, 0.2394840000, 0.3278430000, 0.5317060000, 1.003140000", \
                            "0.2406020000, 0.2618560000, 0.3037600000, 0.3776120000, 0.4972640000, 0.7041320000, 1.174960000", \
                            "0.3811850000, 0.4139890000, 0.4802030000, 0.5999310000, 0.7937690000, 1.089480000, 1.573590000");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.01000000000, 0.02305060000, 0.05313290000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2 ("0.0005000000000, 0.001157380000, 0.002679060000, 0.006201380000, 0.01435470000, 0.03322770000, 0.07691430000");
                    values ("0.02971900000, 0.03951500000, 0.06259600000, 0.1166320000, 0.2419480000, 0.5318840000, 1.202940000", \
                            "0.02971500000, 0.03952000000, 0.06259700000, 0.1166350000, 0.2419430000, 0.5318840000, 1.202940000", \
                            "0.02975300000, 0.03953600000, 0.06259800000, 0.1166270000, 0.2419400000, 0.5318850000, 1.202940000", \
                            "0.03415700000, 0.04278900000, 0.06403900000, 0.1167990000, 0.2419450000, 0.5318780000, 1.202940000", \
                            "0.05525700000, 0.06635000000, 0.08781600000, 0.1306310000, 0.2438880000, 0.5318840000, 1.202940000", \
                            "0.09303200000, 0.1106950000, 0.1435340000, 0.1985430000, 0.2920640000, 0.5414120000, 1.202940000", \
                            "0.1587520000, 0.1865830000, 0.2392750000, 0.3265960000, 0.4574560000, 0.6694000000, 1.231740000");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01000000000, 0.02305060000, 0.05313290000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2 ("0.0005000000000, 0.001157380000, 0.002679060000, 0.006201380000, 0.01435470000, 0.03322770000, 0.07691430000");
                    values ("0.06121900000, 0.06677700000, 0.07724600000, 0.09618300000, 0.1310560000, 0.2011790000, 0.3561880000", \
                            "0.06185000000, 0.06750700000, 0.07810400000, 0.09714100000, 0.1321050000, 0.2023050000, 0.3573160000", \
                            "0.06961300000, 0.07546800000, 0.08635800000, 0.1057100000, 0.1409120000, 0.2109400000, 0.3659150000", \
                            "0.09276900000, 0.1001300000, 0.1126250000, 0.1333350000, 0.1694510000, 0.2398290000, 0.3947040000", \
                            "0.1200740000, 0.1340390000, 0.1566500000, 0.1890220000, 0.2345730000, 0.3082630000, 0.4632530000", \
                            "0.1212280000, 0.1480280000, 0.1928300000, 0.2559610000, 0.3353800000, 0.4439760000, 0.6147960000", \
                            "0.06142700000, 0.09907400000, 0.1682440000, 0.2821140000, 0.4394360000, 0.6283050000, 0.8936680000");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.01000000000, 0.02305060000, 0.05313290000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2 ("0.0005000000000, 0.001157380000, 0.002679060000, 0.006201380000, 0.01435470000, 0.03322770000, 0.07691430000");
                    values ("0.02507100000, 0.02874800000, 0.03639700000, 0.05235900000, 0.08722100000, 0.1695840000, 0.3690760000", \
                            "0.02563800000, 0.02918700000, 0.03667600000, 0.05249800000, 0.08727300000, 0.1696040000, 0.3690960000", \
                            "0.02729300000, 0.03052500000, 0.03763000000, 0.05305900000, 0.08759300000, 0.1697160000, 0.3690920000", \
                            "0.04126800000, 0.04174700000, 0.04523000000, 0.05718400000, 0.08956500000, 0.1703820000, 0.3692190000", \
                            "0.09035700000, 0.08914600000, 0.08658900000, 0.08978600000, 0.1090690000, 0.1772030000, 0.3700910000", \
                            "0.1610000000, 0.1712010000, 0.1817180000, 0.1823190000, 0.1917580000, 0.2418020000, 0.3954800000", \
                            "0.2352560000, 0.2595090000, 0.3012290000, 0.3500400000, 0.3812630000, 0.4258540000, 0.5693780000");
                }
            }
        }
    }
}
