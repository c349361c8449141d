`include "disciplines.vams"

// The conductance follows gmin less gdev, so it exists only while ngspice steps gmin
// and is exactly zero in the converged operating point and in every later analysis.
module seed(n1, s1, n2, s2, n3, s3, n4, s4, n5, s5, n6, s6, n7, s7, n8, s8);
    inout n1, s1, n2, s2, n3, s3, n4, s4, n5, s5, n6, s6, n7, s7, n8, s8;
    electrical n1, s1, n2, s2, n3, s3, n4, s4, n5, s5, n6, s6, n7, s7, n8, s8;

    // MODEL
    parameter real k = 1e5;                 // conductance per siemens of stepped gmin
    parameter real vdd = 3.3;
    parameter real threshold = 0.6;         // sense level between lo and hi
    parameter real temp1 = 27, temp2 = 27, temp3 = 27, temp4 = 27;
    parameter real vdd1 = 3.3, vdd2 = 3.3, vdd3 = 3.3, vdd4 = 3.3;

    // TARGETS, NODE AND CORNER
    (* type="instance" *) parameter real lo1_1 = 0, lo1_2 = 0, lo1_3 = 0, lo1_4 = 0;
    (* type="instance" *) parameter real hi1_1 = 0, hi1_2 = 0, hi1_3 = 0, hi1_4 = 0;
    (* type="instance" *) parameter real lo2_1 = 0, lo2_2 = 0, lo2_3 = 0, lo2_4 = 0;
    (* type="instance" *) parameter real hi2_1 = 0, hi2_2 = 0, hi2_3 = 0, hi2_4 = 0;
    (* type="instance" *) parameter real lo3_1 = 0, lo3_2 = 0, lo3_3 = 0, lo3_4 = 0;
    (* type="instance" *) parameter real hi3_1 = 0, hi3_2 = 0, hi3_3 = 0, hi3_4 = 0;
    (* type="instance" *) parameter real lo4_1 = 0, lo4_2 = 0, lo4_3 = 0, lo4_4 = 0;
    (* type="instance" *) parameter real hi4_1 = 0, hi4_2 = 0, hi4_3 = 0, hi4_4 = 0;
    (* type="instance" *) parameter real lo5_1 = 0, lo5_2 = 0, lo5_3 = 0, lo5_4 = 0;
    (* type="instance" *) parameter real hi5_1 = 0, hi5_2 = 0, hi5_3 = 0, hi5_4 = 0;
    (* type="instance" *) parameter real lo6_1 = 0, lo6_2 = 0, lo6_3 = 0, lo6_4 = 0;
    (* type="instance" *) parameter real hi6_1 = 0, hi6_2 = 0, hi6_3 = 0, hi6_4 = 0;
    (* type="instance" *) parameter real lo7_1 = 0, lo7_2 = 0, lo7_3 = 0, lo7_4 = 0;
    (* type="instance" *) parameter real hi7_1 = 0, hi7_2 = 0, hi7_3 = 0, hi7_4 = 0;
    (* type="instance" *) parameter real lo8_1 = 0, lo8_2 = 0, lo8_3 = 0, lo8_4 = 0;
    (* type="instance" *) parameter real hi8_1 = 0, hi8_2 = 0, hi8_3 = 0, hi8_4 = 0;

    real g, celsius, distance, nearest;
    integer corner;

    analog function real pick;
        input corner, a1, a2, a3, a4;
        integer corner;
        real a1, a2, a3, a4;
        pick = (corner == 1) ? a1 : (corner == 2) ? a2 : (corner == 3) ? a3 : a4;
    endfunction

    analog function real apart;
        input celsius, vdd, temp, supply;
        real celsius, vdd, temp, supply;
        apart = abs(celsius - temp) / 10 + abs(vdd - supply) / 0.1;
    endfunction

    analog begin
        // NEAREST CORNER
        celsius = $temperature - 273.15;
        corner = 1;
        nearest = apart(celsius, vdd, temp1, vdd1);
        distance = apart(celsius, vdd, temp2, vdd2);
        if (distance < nearest) begin
            nearest = distance;
            corner = 2;
        end
        distance = apart(celsius, vdd, temp3, vdd3);
        if (distance < nearest) begin
            nearest = distance;
            corner = 3;
        end
        distance = apart(celsius, vdd, temp4, vdd4);
        if (distance < nearest)
            corner = 4;

        // PULL TOWARD THE TARGETS
        g = k * max($simparam("gmin", 0) - $simparam("gdev", 0), 0);
        I(n1) <+ g * (V(n1) - (V(s1) > threshold ? pick(corner, hi1_1, hi1_2, hi1_3, hi1_4)
                                                 : pick(corner, lo1_1, lo1_2, lo1_3, lo1_4)));
        I(n2) <+ g * (V(n2) - (V(s2) > threshold ? pick(corner, hi2_1, hi2_2, hi2_3, hi2_4)
                                                 : pick(corner, lo2_1, lo2_2, lo2_3, lo2_4)));
        I(n3) <+ g * (V(n3) - (V(s3) > threshold ? pick(corner, hi3_1, hi3_2, hi3_3, hi3_4)
                                                 : pick(corner, lo3_1, lo3_2, lo3_3, lo3_4)));
        I(n4) <+ g * (V(n4) - (V(s4) > threshold ? pick(corner, hi4_1, hi4_2, hi4_3, hi4_4)
                                                 : pick(corner, lo4_1, lo4_2, lo4_3, lo4_4)));
        I(n5) <+ g * (V(n5) - (V(s5) > threshold ? pick(corner, hi5_1, hi5_2, hi5_3, hi5_4)
                                                 : pick(corner, lo5_1, lo5_2, lo5_3, lo5_4)));
        I(n6) <+ g * (V(n6) - (V(s6) > threshold ? pick(corner, hi6_1, hi6_2, hi6_3, hi6_4)
                                                 : pick(corner, lo6_1, lo6_2, lo6_3, lo6_4)));
        I(n7) <+ g * (V(n7) - (V(s7) > threshold ? pick(corner, hi7_1, hi7_2, hi7_3, hi7_4)
                                                 : pick(corner, lo7_1, lo7_2, lo7_3, lo7_4)));
        I(n8) <+ g * (V(n8) - (V(s8) > threshold ? pick(corner, hi8_1, hi8_2, hi8_3, hi8_4)
                                                 : pick(corner, lo8_1, lo8_2, lo8_3, lo8_4)));
    end
endmodule
