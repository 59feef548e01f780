// Real-number model of the celadon-ladder filter for Icarus and other event simulators.
// It follows the leapfrog's state equations in differential quantities: each integrator is an
// op-amp with one pole (DC gain and unity-gain frequency) driving its trimmed capacitor through
// the phase-lead resistor, with every resistor and feedforward capacitor of the ladder into its
// summing node. The linear part is stepped exactly (matrix exponential over one step, input held),
// the limiter of the test loop is added once a step, and the comparator is the sign of the output.
`timescale 1ns / 1ps

module ladder_model #(
    // ladder resistors per side (ohm)
    parameter real R1IN = -1.0,
    parameter real R11 = -1.0,
    parameter real R12 = -1.0,
    parameter real R21 = -1.0,
    parameter real R23 = -1.0,
    parameter real R32 = -1.0,
    parameter real R34 = -1.0,
    parameter real R43 = -1.0,
    parameter real R45 = -1.0,
    parameter real R54 = -1.0,
    parameter real R55 = -1.0,
    parameter real RLEAD1 = -1.0,
    parameter real RLEAD2 = -1.0,
    parameter real RLEAD3 = -1.0,
    parameter real RLEAD4 = -1.0,
    parameter real RLEAD5 = -1.0,
    // trimmed capacitors at code 14 (F)
    parameter real CINT1 = -1.0,
    parameter real CINT2 = -1.0,
    parameter real CINT3 = -1.0,
    parameter real CINT4 = -1.0,
    parameter real CINT5 = -1.0,
    parameter real CA13 = -1.0,
    parameter real CA31 = -1.0,
    parameter real CA35 = -1.0,
    parameter real CA53 = -1.0,
    // summing node to ground (op-amp input and wiring, F)
    parameter real CSUM = -1.0,
    // op-amp
    parameter real OPAMP_GAIN_DB = -1.0,
    parameter real OPAMP_UGF_HZ = -1.0,
    // test loop: crossed negative resistor and the limiter's differential peak amplitude
    parameter real RNEG = -1.0,
    parameter real LOOP_AMPLITUDE = -1.0,
    // time step (ns)
    parameter real STEP_NS = 1.0
) (
    input  real        vin,
    input  logic [4:0] trim,
    input  logic       test,
    output real        vout,
    output logic       comp
);

    localparam int STATES = 15;
    localparam int INPUTS = 2;
    localparam int SIZE = STATES + INPUTS;

    // bank law, the same as the trim bank and the trim script
    localparam real BANK_FIXED = 0.725806;
    localparam real BANK_STEP = 1.0 / 56.0;
    localparam int CODE_NOMINAL = 14;

    // state: capacitor voltages vc1..vc5, op-amp outputs y1..y5, summing nodes e1..e5
    real x[0:STATES-1];
    real next[0:STATES-1];

    // derivative of the state for the input and the limiter current
    real slope[0:STATES-1];
    real probe[0:STATES-1];
    real probe_vin, probe_limit;

    // one exact step: next = phi x + gamma [vin, limit]
    real phi[0:STATES*STATES-1];
    real gamma[0:STATES*INPUTS-1];

    // scratch for the matrix exponential
    real work[0:SIZE*SIZE-1];
    real term[0:SIZE*SIZE-1];
    real total[0:SIZE*SIZE-1];
    real product[0:SIZE*SIZE-1];

    real  scale;
    logic in_test;
    logic [4:0] code;
    real  limit_current;
    real  limit_gain;

    function automatic real bank(input int value);
        return BANK_FIXED + value * BANK_STEP;
    endfunction

    // Leapfrog equations of the filter. Straight couplings enter a summing node with their own
    // sign, crossed ones with the opposite sign, as in circuits/ladder.spice.
    task automatic derive;
        real y1, y2, y3, y4, y5, e1, e2, e3, e4, e5;
        real dy1, dy2, dy3, dy4, dy5;
        real lead1, lead2, lead3, lead4, lead5;
        real i1, i2, i3, i4, i5;
        real c1, c2, c3, c4, c5, a13, a31, a35, a53;
        real wu, pole;

        y1 = probe[5];  y2 = probe[6];  y3 = probe[7];  y4 = probe[8];  y5 = probe[9];
        e1 = probe[10]; e2 = probe[11]; e3 = probe[12]; e4 = probe[13]; e5 = probe[14];

        // trimmed capacitors
        c1 = CINT1 * scale; c2 = CINT2 * scale; c3 = CINT3 * scale;
        c4 = CINT4 * scale; c5 = CINT5 * scale;
        a13 = CA13 * scale; a31 = CA31 * scale; a35 = CA35 * scale; a53 = CA53 * scale;

        // op-amps
        wu = 2.0 * 3.141592653589793 * OPAMP_UGF_HZ;
        pole = wu / (10.0 ** (OPAMP_GAIN_DB / 20.0));
        dy1 = -wu * e1 - pole * y1;
        dy2 = -wu * e2 - pole * y2;
        dy3 = -wu * e3 - pole * y3;
        dy4 = -wu * e4 - pole * y4;
        dy5 = -wu * e5 - pole * y5;

        // integrating capacitors behind the lead resistors
        lead1 = (y1 - e1 - probe[0]) / RLEAD1;
        lead2 = (y2 - e2 - probe[1]) / RLEAD2;
        lead3 = (y3 - e3 - probe[2]) / RLEAD3;
        lead4 = (y4 - e4 - probe[3]) / RLEAD4;
        lead5 = (y5 - e5 - probe[4]) / RLEAD5;

        // summing nodes
        i1 = (-probe_vin - e1) / R1IN + (y1 - e1) / R11 + (y2 - e1) / R12 + lead1 - a13 * dy3;
        i2 = (-y1 - e2) / R21 + (y3 - e2) / R23 + lead2;
        i3 = (-y2 - e3) / R32 + (y4 - e3) / R34 + lead3 - a31 * dy1 - a35 * dy5;
        i4 = (y5 - e4) / R45 + lead4;
        i5 = (-y4 - e5) / R54 + lead5;
        if (in_test) begin
            // INT4 and INT5 alone: negative resistor and limiter on INT5
            i5 = i5 + (-y5 - e5) / RNEG + probe_limit;
            slope[14] = i5 / CSUM;
        end else begin
            i4 = i4 + (-y3 - e4) / R43;
            i5 = i5 + (y5 - e5) / R55 - a53 * dy3;
            slope[14] = i5 / (CSUM + a53);
        end

        slope[0] = lead1 / c1;
        slope[1] = lead2 / c2;
        slope[2] = lead3 / c3;
        slope[3] = lead4 / c4;
        slope[4] = lead5 / c5;
        slope[5] = dy1;
        slope[6] = dy2;
        slope[7] = dy3;
        slope[8] = dy4;
        slope[9] = dy5;
        slope[10] = i1 / (CSUM + a13);
        slope[11] = i2 / CSUM;
        slope[12] = i3 / (CSUM + a31 + a35);
        slope[13] = i4 / CSUM;
    endtask

    // product = left * right, both SIZE x SIZE
    task automatic multiply(input int which);
        for (int row = 0; row < SIZE; row++)
            for (int column = 0; column < SIZE; column++) begin
                real sum;
                sum = 0.0;
                for (int k = 0; k < SIZE; k++)
                    sum += (which == 0 ? work[row*SIZE+k] : total[row*SIZE+k]) *
                           (which == 0 ? term[k*SIZE+column] : total[k*SIZE+column]);
                product[row*SIZE+column] = sum;
            end
    endtask

    // Exact step of the linear part. The equations are linear in the state and the inputs, so
    // their matrix is read column by column from unit probes. exp([A B; 0 0] h) then gives phi
    // and gamma, by scaling and squaring of a Taylor series.
    task automatic discretise;
        real norm, row_sum, h;
        int squarings;

        h = STEP_NS * 1e-9;
        scale = bank(code) / bank(CODE_NOMINAL);
        for (int i = 0; i < SIZE * SIZE; i++) work[i] = 0.0;

        for (int column = 0; column < SIZE; column++) begin
            for (int i = 0; i < STATES; i++) probe[i] = 0.0;
            probe_vin = 0.0;
            probe_limit = 0.0;
            if (column < STATES) probe[column] = 1.0;
            else if (column == STATES) probe_vin = 1.0;
            else probe_limit = 1.0;
            derive();
            for (int row = 0; row < STATES; row++) work[row*SIZE+column] = slope[row] * h;
        end

        norm = 0.0;
        for (int row = 0; row < SIZE; row++) begin
            row_sum = 0.0;
            for (int column = 0; column < SIZE; column++) row_sum += (work[row*SIZE+column] < 0.0 ?
                -work[row*SIZE+column] : work[row*SIZE+column]);
            if (row_sum > norm) norm = row_sum;
        end
        squarings = 0;
        while (norm > 0.25) begin
            norm = norm / 2.0;
            squarings++;
        end
        for (int i = 0; i < SIZE * SIZE; i++) work[i] = work[i] / (2.0 ** squarings);

        // Taylor series to the 12th power
        for (int i = 0; i < SIZE * SIZE; i++) begin
            total[i] = (i % (SIZE + 1) == 0) ? 1.0 : 0.0;
            term[i] = total[i];
        end
        for (int power = 1; power <= 12; power++) begin
            multiply(0);
            for (int i = 0; i < SIZE * SIZE; i++) begin
                term[i] = product[i] / power;
                total[i] += term[i];
            end
        end
        repeat (squarings) begin
            multiply(1);
            for (int i = 0; i < SIZE * SIZE; i++) total[i] = product[i];
        end

        for (int row = 0; row < STATES; row++) begin
            for (int column = 0; column < STATES; column++)
                phi[row*STATES+column] = total[row*SIZE+column];
            for (int column = 0; column < INPUTS; column++)
                gamma[row*INPUTS+column] = total[row*SIZE+STATES+column];
        end
    endtask

    // every parameter must be given
    initial begin
        if (R1IN <= 0 || R11 <= 0 || R12 <= 0 || R21 <= 0 || R23 <= 0 || R32 <= 0 || R34 <= 0 ||
            R43 <= 0 || R45 <= 0 || R54 <= 0 || R55 <= 0)
            $fatal(1, "ladder_model: a ladder resistor is missing");
        if (RLEAD1 <= 0 || RLEAD2 <= 0 || RLEAD3 <= 0 || RLEAD4 <= 0 || RLEAD5 <= 0)
            $fatal(1, "ladder_model: a lead resistor is missing");
        if (CINT1 <= 0 || CINT2 <= 0 || CINT3 <= 0 || CINT4 <= 0 || CINT5 <= 0)
            $fatal(1, "ladder_model: an integrating capacitor is missing");
        if (CA13 <= 0 || CA31 <= 0 || CA35 <= 0 || CA53 <= 0)
            $fatal(1, "ladder_model: a feedforward capacitor is missing");
        if (CSUM <= 0)
            $fatal(1, "ladder_model: the summing node capacitance is missing");
        if (OPAMP_GAIN_DB <= 0 || OPAMP_UGF_HZ <= 0)
            $fatal(1, "ladder_model: an op-amp parameter is missing");
        if (RNEG <= 0 || LOOP_AMPLITUDE <= 0)
            $fatal(1, "ladder_model: a test loop parameter is missing");
        if (STEP_NS <= 0)
            $fatal(1, "ladder_model: the time step is missing");

        for (int i = 0; i < STATES; i++) x[i] = 0.0;
        vout = 0.0;
        comp = 1'b0;
        code = 5'd14;
        in_test = 1'b0;
        discretise();
    end

    always #(STEP_NS) begin
        if (^trim === 1'bx || test === 1'bx)
            $fatal(1, "ladder_model: trim or test is unknown at %0t", $time);
        if (trim !== code || test !== in_test) begin
            code = trim;
            in_test = test;
            discretise();
        end

        // Van der Pol limiter: a conductance growing with the square of the output, which
        // cancels the negative resistor's on average at the given amplitude
        limit_gain = 4.0 / 3.0 / RNEG / (LOOP_AMPLITUDE * LOOP_AMPLITUDE);
        limit_current = in_test ? limit_gain * x[9] * x[9] * (x[9] - x[14]) : 0.0;
        for (int row = 0; row < STATES; row++) begin
            real sum;
            sum = gamma[row*INPUTS] * vin + gamma[row*INPUTS+1] * limit_current;
            for (int column = 0; column < STATES; column++)
                sum += phi[row*STATES+column] * x[column];
            next[row] = sum;
        end
        for (int row = 0; row < STATES; row++) x[row] = next[row];

        vout = x[9];
        comp = x[9] > 0.0;
    end

endmodule
