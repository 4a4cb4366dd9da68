// Tacmir analog core model

`include "constants.vams"
`include "disciplines.vams"

// Logic level of a digital input, 0 or 1 away from half the supply
`define LEVEL(node) (0.5 * (1 + tanh((V(node, vss) - 0.5 * V(vdd, vss)) / logic_width)))

// Threshold of a slice at its trim code, referred to the column: the untrimmed threshold at
// mid code plus what the code's DAC bits add over mid code (bit 4 alone)
`define THRESHOLD(first, untrimmed, s0, s1, s2, s3, s4) \
    (untrimmed + s0 * `LEVEL(trim[first]) + s1 * `LEVEL(trim[first + 1]) \
     + s2 * `LEVEL(trim[first + 2]) + s3 * `LEVEL(trim[first + 3]) + s4 * (`LEVEL(trim[first + 4]) - 1))

// Comparator: smooth threshold through a single pole of time constant tau. The comparators are
// written out by macro, not looped over a real array, because OpenVAF read back the value last
// written to a two-element real array in the analog block from both of its elements.
`define COMPARATOR(k, threshold, tau) \
    I(lag[k], vss) <+ V(lag[k], vss) - 0.5 * V(vdd, vss) * (1 + tanh((sense - scale * threshold) / width)); \
    I(lag[k], vss) <+ ddt(tau * V(lag[k], vss)); \
    V(c[k], vss) <+ V(lag[k], vss);

module tacmir_core_model(iin, iref, ib, input_en, tap_en, tap0, tap1, tap2, trim, c, vdd, vss);

    inout iin, iref, ib, input_en, tap_en, tap0, tap1, tap2, vdd, vss;
    // Buses connect in rising index order, trim0 and c1 first, as in the core's pin list
    inout [0:34] trim;
    inout [1:7] c;
    electrical iin, iref, ib, input_en, tap_en, tap0, tap1, tap2, vdd, vss;
    electrical [0:34] trim;
    electrical [1:7] c;
    electrical [1:7] lag;

    // Pins: each held at its measured voltage through a resistance
    parameter real iin_voltage = 0.45;
    parameter real iin_resistance = 20e3 from (0:inf);
    parameter real iref_current = 8e-6 from (0:inf);
    parameter real iref_drop = 1.1;
    parameter real iref_resistance = 10e3 from (0:inf);
    parameter real ib_current = 4e-6;
    parameter real ib_voltage = 0.6;
    parameter real ib_resistance = 10e3 from (0:inf);

    // Untrimmed thresholds at mid code, referred to the column
    parameter real untrimmed1 = 1e-6;
    parameter real untrimmed2 = 2e-6;
    parameter real untrimmed3 = 3e-6;
    parameter real untrimmed4 = 4e-6;
    parameter real untrimmed5 = 5e-6;
    parameter real untrimmed6 = 6e-6;
    parameter real untrimmed7 = 7e-6;

    // Trim DAC bit steps, referred to the column
    parameter real step1_0 = 62.5e-9, step1_1 = 125e-9, step1_2 = 250e-9, step1_3 = 500e-9, step1_4 = 1e-6;
    parameter real step2_0 = 62.5e-9, step2_1 = 125e-9, step2_2 = 250e-9, step2_3 = 500e-9, step2_4 = 1e-6;
    parameter real step3_0 = 62.5e-9, step3_1 = 125e-9, step3_2 = 250e-9, step3_3 = 500e-9, step3_4 = 1e-6;
    parameter real step4_0 = 62.5e-9, step4_1 = 125e-9, step4_2 = 250e-9, step4_3 = 500e-9, step4_4 = 1e-6;
    parameter real step5_0 = 62.5e-9, step5_1 = 125e-9, step5_2 = 250e-9, step5_3 = 500e-9, step5_4 = 1e-6;
    parameter real step6_0 = 62.5e-9, step6_1 = 125e-9, step6_2 = 250e-9, step6_3 = 500e-9, step6_4 = 1e-6;
    parameter real step7_0 = 62.5e-9, step7_1 = 125e-9, step7_2 = 250e-9, step7_3 = 500e-9, step7_4 = 1e-6;

    // Calibration tap levels, referred to the column; code 0 is never used with the tap enabled
    // and gives the tap's half step alone
    parameter real tap_level0 = 31.25e-9;
    parameter real tap_level1 = 1.03125e-6;
    parameter real tap_level2 = 2.03125e-6;
    parameter real tap_level3 = 3.03125e-6;
    parameter real tap_level4 = 4.03125e-6;
    parameter real tap_level5 = 5.03125e-6;
    parameter real tap_level6 = 6.03125e-6;
    parameter real tap_level7 = 7.03125e-6;

    // Comparator time constants
    parameter real tau1 = 5e-9 from (0:inf);
    parameter real tau2 = 5e-9 from (0:inf);
    parameter real tau3 = 5e-9 from (0:inf);
    parameter real tau4 = 5e-9 from (0:inf);
    parameter real tau5 = 5e-9 from (0:inf);
    parameter real tau6 = 5e-9 from (0:inf);
    parameter real tau7 = 5e-9 from (0:inf);

    // Widths of the comparator threshold and of a logic input
    parameter real width = 1e-9 from (0:inf);
    parameter real logic_width = 0.03 from (0:inf);

    real column, reference, scale, t0, t1, t2, tap, sense;

    analog begin
        // Pin currents
        column = (V(iin, vss) - iin_voltage) / iin_resistance;
        I(iin, vss) <+ column;
        reference = iref_current + (V(vdd, iref) - iref_drop) / iref_resistance;
        I(vdd, iref) <+ reference;
        I(ib, vss) <+ ib_current + (V(ib, vss) - ib_voltage) / ib_resistance;

        // Scale every current with IREF
        scale = reference / iref_current;

        // Select the tap level by its code
        t0 = `LEVEL(tap0);
        t1 = `LEVEL(tap1);
        t2 = `LEVEL(tap2);
        tap = (1 - t2) * ((1 - t1) * ((1 - t0) * tap_level0 + t0 * tap_level1)
                          + t1 * ((1 - t0) * tap_level2 + t0 * tap_level3))
              + t2 * ((1 - t1) * ((1 - t0) * tap_level4 + t0 * tap_level5)
                      + t1 * ((1 - t0) * tap_level6 + t0 * tap_level7));

        // Sense the column while converting and the tap while calibrating
        sense = `LEVEL(input_en) * column + `LEVEL(tap_en) * scale * tap;

        // Compare against each trimmed threshold
        `COMPARATOR(1, `THRESHOLD(0, untrimmed1, step1_0, step1_1, step1_2, step1_3, step1_4), tau1)
        `COMPARATOR(2, `THRESHOLD(5, untrimmed2, step2_0, step2_1, step2_2, step2_3, step2_4), tau2)
        `COMPARATOR(3, `THRESHOLD(10, untrimmed3, step3_0, step3_1, step3_2, step3_3, step3_4), tau3)
        `COMPARATOR(4, `THRESHOLD(15, untrimmed4, step4_0, step4_1, step4_2, step4_3, step4_4), tau4)
        `COMPARATOR(5, `THRESHOLD(20, untrimmed5, step5_0, step5_1, step5_2, step5_3, step5_4), tau5)
        `COMPARATOR(6, `THRESHOLD(25, untrimmed6, step6_0, step6_1, step6_2, step6_3, step6_4), tau6)
        `COMPARATOR(7, `THRESHOLD(30, untrimmed7, step7_0, step7_1, step7_2, step7_3, step7_4), tau7)
    end

endmodule
