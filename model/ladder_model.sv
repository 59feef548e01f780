// Real-number model of the celadon-ladder filter for Icarus and other event simulators.
// It follows the leapfrog's nodes in differential quantities. In the 2 MHz mode each op-amp is a
// single pole measured into its load, as an ideal source on its output. bw10 adds the 10 MHz
// branches and gives every op-amp its open-circuit gain (dominant pole, zero, second pole) behind
// its output impedance, driving an output node, with the bank's switch side between the lead
// segment and the bank, unless test holds the 2 MHz network as en10 does in the circuit.
// The linear part is stepped exactly (matrix exponential over one step, input held), the limiter
// of the test loop is added once a step, and the comparator is the sign of the output.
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
    // driving source per side (ohm)
    parameter real RSOURCE = -1.0,
    // lead resistors on the output side, and the lead segments that the 2 MHz mode shunts (ohm)
    parameter real RLEAD1 = -1.0,
    parameter real RLEAD2 = -1.0,
    parameter real RLEAD3 = -1.0,
    parameter real RLEAD4 = -1.0,
    parameter real RLEAD5 = -1.0,
    parameter real RSEG1 = -1.0,
    parameter real RSEG2 = -1.0,
    parameter real RSEG3 = -1.0,
    parameter real RSEG4 = -1.0,
    parameter real RSEG5 = -1.0,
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
    // summing nodes to ground, and the nodes between each bank and its lead segment (F)
    parameter real CSUM1 = -1.0,
    parameter real CSUM2 = -1.0,
    parameter real CSUM3 = -1.0,
    parameter real CSUM4 = -1.0,
    parameter real CSUM5 = -1.0,
    parameter real CK1 = -1.0,
    parameter real CK2 = -1.0,
    parameter real CK3 = -1.0,
    parameter real CK4 = -1.0,
    parameter real CK5 = -1.0,
    // op-amp into its load in the 2 MHz mode
    parameter real OPAMP_GAIN_DB = -1.0,
    parameter real OPAMP_UGF_HZ = -1.0,
    // test loop: crossed negative resistor and the limiter's differential peak amplitude
    parameter real RNEG = -1.0,
    parameter real LOOP_AMPLITUDE = -1.0,
    // The 10 MHz mode, needed only while bw10 is high: branches with their switches (ohm),
    // open lead segments, the nodes as above with the branches on, every op-amp output and the
    // load on vout, and the op-amp in the 10 MHz bias with no load (gain, unity-gain frequency,
    // zero, second pole, output resistance at mid band and at DC, and the corner between them).
    parameter real RB1IN = -1.0,
    parameter real RB11 = -1.0,
    parameter real RB12 = -1.0,
    parameter real RB21 = -1.0,
    parameter real RB23 = -1.0,
    parameter real RB32 = -1.0,
    parameter real RB34 = -1.0,
    parameter real RB43 = -1.0,
    parameter real RB45 = -1.0,
    parameter real RB54 = -1.0,
    parameter real RB55 = -1.0,
    parameter real RSEG1_10M = -1.0,
    parameter real RSEG2_10M = -1.0,
    parameter real RSEG3_10M = -1.0,
    parameter real RSEG4_10M = -1.0,
    parameter real RSEG5_10M = -1.0,
    parameter real CSUM1_10M = -1.0,
    parameter real CSUM2_10M = -1.0,
    parameter real CSUM3_10M = -1.0,
    parameter real CSUM4_10M = -1.0,
    parameter real CSUM5_10M = -1.0,
    parameter real CK1_10M = -1.0,
    parameter real CK2_10M = -1.0,
    parameter real CK3_10M = -1.0,
    parameter real CK4_10M = -1.0,
    parameter real CK5_10M = -1.0,
    parameter real COUT = -1.0,
    parameter real CLOAD = -1.0,
    parameter real OPAMP_GAIN_DB_10M = -1.0,
    parameter real OPAMP_UGF_HZ_10M = -1.0,
    parameter real OPAMP_ZERO_HZ_10M = -1.0,
    parameter real OPAMP_POLE2_HZ_10M = -1.0,
    parameter real OPAMP_ROUT_10M = -1.0,
    parameter real OPAMP_ROUT_DC_10M = -1.0,
    parameter real OPAMP_ROUT_HZ_10M = -1.0,
    // time step (ns)
    parameter real STEP_NS = 1.0
) (
    input  real        vin,
    input  logic [4:0] trim,
    input  logic       test,
    input  logic       bw10,
    output real        vout,
    output logic       comp
);

    localparam real PI = 3.141592653589793;

    // State of each integrator: capacitor voltage, op-amp output, summing node; the 10 MHz mode
    // adds the op-amp's two poles, the voltage across the low-frequency part of its output
    // impedance, and the node between bank and lead segment.
    localparam int VC = 0;
    localparam int Y = 5;
    localparam int E = 10;
    localparam int P = 15;
    localparam int Q = 20;
    localparam int X = 25;
    localparam int K = 30;
    localparam int NARROW = 15;
    localparam int STATES = 35;
    localparam int INPUTS = 2;
    localparam int SIZE = STATES + INPUTS;

    // bank law, the same as the trim bank and the trim script
    localparam real BANK_FIXED = 0.725806;
    localparam real BANK_STEP = 1.0 / 56.0;
    localparam int CODE_NOMINAL = 14;

    real x[0:STATES-1];
    real next[0:STATES-1];

    // C dx/dt = G x + B u: right-hand side for one probe, C and its LU factors, and the slope
    real current[0:STATES-1];
    real probe[0:STATES-1];
    real probe_vin, probe_limit;
    real capacitance[0:STATES*STATES-1];
    int  pivot[0:STATES-1];
    real slope[0:STATES-1];

    // one exact step over the active states: next = phi x + gamma [vin, limit]
    real phi[0:STATES*STATES-1];
    real gamma[0:STATES*INPUTS-1];

    // scratch for the matrix exponential
    real work[0:SIZE*SIZE-1];
    real term[0:SIZE*SIZE-1];
    real total[0:SIZE*SIZE-1];
    real product[0:SIZE*SIZE-1];

    real  scale;
    logic in_test;
    logic in_bw10;
    logic wide;
    int   active;
    int   span;
    logic [4:0] code;
    real  limit_current;
    real  limit_gain;

    // the network of the present mode
    real conductance_in, g11, g12, g21, g23, g32, g34, g43, g45, g54, g55;
    real lead[0:4];
    real segment[0:4];
    real wu, wp1, wz, wp2, rout, rx, cx;

    function automatic real bank(input int value);
        return BANK_FIXED + value * BANK_STEP;
    endfunction

    // a resistor and its 10 MHz branch in parallel
    function automatic real branch(input real resistor, input real shunt);
        return 1.0 / resistor + (wide ? 1.0 / shunt : 0.0);
    endfunction

    task automatic select_mode;
        wide = in_bw10 && !in_test;
        active = wide ? STATES : NARROW;
        span = active + INPUTS;
        if (wide && (RB1IN <= 0 || RB11 <= 0 || RB12 <= 0 || RB21 <= 0 || RB23 <= 0 || RB32 <= 0 ||
                     RB34 <= 0 || RB43 <= 0 || RB45 <= 0 || RB54 <= 0 || RB55 <= 0))
            $fatal(1, "ladder_model: bw10 is high and a 10 MHz branch is missing");
        if (wide && (RSEG1_10M <= 0 || RSEG2_10M <= 0 || RSEG3_10M <= 0 || RSEG4_10M <= 0 ||
                     RSEG5_10M <= 0 || CSUM1_10M <= 0 || CSUM2_10M <= 0 || CSUM3_10M <= 0 ||
                     CSUM4_10M <= 0 || CSUM5_10M <= 0 || CK1_10M <= 0 || CK2_10M <= 0 ||
                     CK3_10M <= 0 || CK4_10M <= 0 || CK5_10M <= 0 || COUT <= 0 || CLOAD < 0))
            $fatal(1, "ladder_model: bw10 is high and a 10 MHz segment or node is missing");
        if (wide && (OPAMP_GAIN_DB_10M <= 0 || OPAMP_UGF_HZ_10M <= 0 || OPAMP_ZERO_HZ_10M <= 0 ||
                     OPAMP_POLE2_HZ_10M <= 0 || OPAMP_ROUT_10M <= 0 ||
                     OPAMP_ROUT_DC_10M <= OPAMP_ROUT_10M || OPAMP_ROUT_HZ_10M <= 0))
            $fatal(1, "ladder_model: bw10 is high and a 10 MHz op-amp parameter is missing");

        // the source drives the input resistor and its branch in series
        conductance_in = 1.0 / (RSOURCE + 1.0 / branch(R1IN, RB1IN));
        g11 = branch(R11, RB11);
        g12 = branch(R12, RB12);
        g21 = branch(R21, RB21);
        g23 = branch(R23, RB23);
        g32 = branch(R32, RB32);
        g34 = branch(R34, RB34);
        g43 = branch(R43, RB43);
        g45 = branch(R45, RB45);
        g54 = branch(R54, RB54);
        g55 = branch(R55, RB55);

        // The 2 MHz mode's shunted segment (tens of ohm) joins the lead, and the bank's switch
        // side joins the summing node.
        lead[0] = RLEAD1 + (wide ? 0.0 : RSEG1);
        lead[1] = RLEAD2 + (wide ? 0.0 : RSEG2);
        lead[2] = RLEAD3 + (wide ? 0.0 : RSEG3);
        lead[3] = RLEAD4 + (wide ? 0.0 : RSEG4);
        lead[4] = RLEAD5 + (wide ? 0.0 : RSEG5);
        segment[0] = RSEG1_10M;
        segment[1] = RSEG2_10M;
        segment[2] = RSEG3_10M;
        segment[3] = RSEG4_10M;
        segment[4] = RSEG5_10M;

        if (wide) begin
            wu = 2.0 * PI * OPAMP_UGF_HZ_10M;
            wp1 = wu / (10.0 ** (OPAMP_GAIN_DB_10M / 20.0));
            wz = 2.0 * PI * OPAMP_ZERO_HZ_10M;
            wp2 = 2.0 * PI * OPAMP_POLE2_HZ_10M;
            rout = OPAMP_ROUT_10M;
            rx = OPAMP_ROUT_DC_10M - rout;
            cx = 1.0 / (2.0 * PI * OPAMP_ROUT_HZ_10M * rx);
        end else begin
            wu = 2.0 * PI * OPAMP_UGF_HZ;
            wp1 = wu / (10.0 ** (OPAMP_GAIN_DB / 20.0));
        end
    endtask

    // Node capacitances. A feedforward capacitor joins an output and a crossed summing node, so
    // in the 10 MHz mode it enters both diagonals and both off-diagonal places. In the 2 MHz mode
    // the outputs are sources, whose rows hold their own derivative, and the capacitor's current
    // follows the source. Test mode holds Ca53's far plate at vcm, which only the 2 MHz mode sees.
    task automatic build_capacitance;
        real a13, a31, a35, a53;
        for (int i = 0; i < STATES * STATES; i++) capacitance[i] = 0.0;
        a13 = CA13 * scale; a31 = CA31 * scale; a35 = CA35 * scale; a53 = CA53 * scale;

        capacitance[VC*STATES+VC] = CINT1 * scale;
        capacitance[(VC+1)*STATES+VC+1] = CINT2 * scale;
        capacitance[(VC+2)*STATES+VC+2] = CINT3 * scale;
        capacitance[(VC+3)*STATES+VC+3] = CINT4 * scale;
        capacitance[(VC+4)*STATES+VC+4] = CINT5 * scale;
        if (wide) begin
            capacitance[(E)*STATES+E] = CSUM1_10M;
            capacitance[(E+1)*STATES+E+1] = CSUM2_10M;
            capacitance[(E+2)*STATES+E+2] = CSUM3_10M;
            capacitance[(E+3)*STATES+E+3] = CSUM4_10M;
            capacitance[(E+4)*STATES+E+4] = CSUM5_10M;
            capacitance[(K)*STATES+K] = CK1_10M;
            capacitance[(K+1)*STATES+K+1] = CK2_10M;
            capacitance[(K+2)*STATES+K+2] = CK3_10M;
            capacitance[(K+3)*STATES+K+3] = CK4_10M;
            capacitance[(K+4)*STATES+K+4] = CK5_10M;
            for (int k = 0; k < 5; k++) begin
                capacitance[(Y+k)*STATES+Y+k] = COUT;
                capacitance[(P+k)*STATES+P+k] = 1.0;
                capacitance[(Q+k)*STATES+Q+k] = 1.0;
                capacitance[(X+k)*STATES+X+k] = cx;
            end
            capacitance[(Y+4)*STATES+Y+4] += CLOAD;
        end else begin
            capacitance[(E)*STATES+E] = CSUM1 + CK1;
            capacitance[(E+1)*STATES+E+1] = CSUM2 + CK2;
            capacitance[(E+2)*STATES+E+2] = CSUM3 + CK3;
            capacitance[(E+3)*STATES+E+3] = CSUM4 + CK4;
            capacitance[(E+4)*STATES+E+4] = CSUM5 + CK5;
            for (int k = 0; k < 5; k++) capacitance[(Y+k)*STATES+Y+k] = 1.0;
        end

        couple(2, 0, a13);
        couple(0, 2, a31);
        couple(4, 2, a35);
        if (!in_test) couple(2, 4, a53);
    endtask

    // a crossed capacitor from output j to summing node i
    task automatic couple(input int j, input int i, input real c);
        capacitance[(E+i)*STATES+E+i] += c;
        capacitance[(E+i)*STATES+Y+j] += c;
        if (wide) begin
            capacitance[(Y+j)*STATES+Y+j] += c;
            capacitance[(Y+j)*STATES+E+i] += c;
        end
    endtask

    // Currents into every node, and the op-amps' own derivatives, for the probe state.
    // Straight couplings enter a summing node with their own sign, crossed ones with the
    // opposite sign, as in circuits/ladder.spice.
    task automatic derive;
        real y[0:4];
        real e[0:4];
        real into[0:4];
        real out[0:4];
        real integrator, through, drive, io;

        for (int k = 0; k < 5; k++) begin
            y[k] = probe[Y+k];
            e[k] = probe[E+k];
        end

        // resistive couplings: current into each summing node, and out of each output
        into[0] = conductance_in * (-probe_vin - e[0]) + g11 * (y[0] - e[0]) + g12 * (y[1] - e[0]);
        into[1] = g21 * (-y[0] - e[1]) + g23 * (y[2] - e[1]);
        into[2] = g32 * (-y[1] - e[2]) + g34 * (y[3] - e[2]);
        into[3] = g45 * (y[4] - e[3]);
        into[4] = g54 * (-y[3] - e[4]);
        out[0] = g11 * (y[0] - e[0]) + g21 * (y[0] + e[1]);
        out[1] = g12 * (y[1] - e[0]) + g32 * (y[1] + e[2]);
        out[2] = g23 * (y[2] - e[1]);
        out[3] = g34 * (y[3] - e[2]) + g54 * (y[3] + e[4]);
        out[4] = g45 * (y[4] - e[3]);

        if (in_test) begin
            // INT4 and INT5 alone: negative resistor and limiter on INT5, and R43 held at vcm
            into[4] += (-y[4] - e[4]) / RNEG + probe_limit;
            out[4] += (y[4] + e[4]) / RNEG;
            out[2] += g43 * y[2];
        end else begin
            into[3] += g43 * (-y[2] - e[3]);
            out[2] += g43 * (y[2] + e[3]);
            into[4] += g55 * (y[4] - e[4]);
            out[4] += g55 * (y[4] - e[4]);
        end

        for (int k = 0; k < 5; k++) begin
            if (wide) begin
                integrator = (y[k] - probe[VC+k] - probe[K+k]) / lead[k];
                through = (probe[K+k] - e[k]) / segment[k];
                drive = wp2 / wz * probe[P+k] + (1.0 - wp2 / wz) * probe[Q+k];
                io = (drive - probe[X+k] - y[k]) / rout;
                current[P+k] = -wu * e[k] - wp1 * probe[P+k];
                current[Q+k] = wp2 * (probe[P+k] - probe[Q+k]);
                current[X+k] = io - probe[X+k] / rx;
                current[Y+k] = io - out[k] - integrator;
                current[K+k] = integrator - through;
            end else begin
                integrator = (y[k] - e[k] - probe[VC+k]) / lead[k];
                through = integrator;
                current[Y+k] = -wu * e[k] - wp1 * y[k];
            end
            current[VC+k] = integrator;
            current[E+k] = into[k] + through;
        end
    endtask

    // product = left * right over the active span
    task automatic multiply(input int which);
        for (int row = 0; row < span; row++)
            for (int column = 0; column < span; column++) begin
                real sum;
                sum = 0.0;
                for (int k = 0; k < span; k++)
                    sum += (which == 0 ? work[row*SIZE+k] : total[row*SIZE+k]) *
                           (which == 0 ? term[k*SIZE+column] : total[k*SIZE+column]);
                product[row*SIZE+column] = sum;
            end
    endtask

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // LU factors of the active capacitance matrix in place, with row pivots
    task automatic factor;
        for (int column = 0; column < active; column++) begin
            int best;
            real size, swap, ratio;
            best = column;
            for (int row = column + 1; row < active; row++)
                if (magnitude(capacitance[row*STATES+column]) > magnitude(capacitance[best*STATES+column]))
                    best = row;
            pivot[column] = best;
            if (best != column)
                for (int k = 0; k < active; k++) begin
                    swap = capacitance[column*STATES+k];
                    capacitance[column*STATES+k] = capacitance[best*STATES+k];
                    capacitance[best*STATES+k] = swap;
                end
            size = capacitance[column*STATES+column];
            if (size == 0.0) $fatal(1, "ladder_model: a node has no capacitance");
            for (int row = column + 1; row < active; row++) begin
                ratio = capacitance[row*STATES+column] / size;
                capacitance[row*STATES+column] = ratio;
                for (int k = column + 1; k < active; k++)
                    capacitance[row*STATES+k] -= ratio * capacitance[column*STATES+k];
            end
        end
    endtask

    // slope = C^-1 current, from the factors
    task automatic substitute;
        real swap;
        for (int i = 0; i < active; i++) slope[i] = current[i];
        for (int column = 0; column < active; column++) begin
            if (pivot[column] != column) begin
                swap = slope[column];
                slope[column] = slope[pivot[column]];
                slope[pivot[column]] = swap;
            end
            for (int row = column + 1; row < active; row++)
                slope[row] -= capacitance[row*STATES+column] * slope[column];
        end
        for (int row = active - 1; row >= 0; row--) begin
            for (int k = row + 1; k < active; k++) slope[row] -= capacitance[row*STATES+k] * slope[k];
            slope[row] = slope[row] / capacitance[row*STATES+row];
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
        select_mode();
        build_capacitance();
        factor();
        for (int i = 0; i < SIZE * SIZE; i++) work[i] = 0.0;

        for (int column = 0; column < span; column++) begin
            for (int i = 0; i < STATES; i++) probe[i] = 0.0;
            probe_vin = 0.0;
            probe_limit = 0.0;
            if (column < active) probe[column] = 1.0;
            else if (column == active) probe_vin = 1.0;
            else probe_limit = 1.0;
            derive();
            substitute();
            for (int row = 0; row < active; row++) work[row*SIZE+column] = slope[row] * h;
        end

        norm = 0.0;
        for (int row = 0; row < span; row++) begin
            row_sum = 0.0;
            for (int column = 0; column < span; column++) row_sum += magnitude(work[row*SIZE+column]);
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

        for (int row = 0; row < active; row++) begin
            for (int column = 0; column < active; column++)
                phi[row*STATES+column] = total[row*SIZE+column];
            for (int column = 0; column < INPUTS; column++)
                gamma[row*INPUTS+column] = total[row*SIZE+active+column];
        end
    endtask

    // On a change of mode the capacitor, output and summing-node voltages carry over. The
    // 10 MHz op-amps start from their outputs, and the node behind each bank from its summing node.
    task automatic carry_over(input logic was_wide);
        if (wide && !was_wide)
            for (int k = 0; k < 5; k++) begin
                x[P+k] = x[Y+k];
                x[Q+k] = x[Y+k];
                x[X+k] = 0.0;
                x[K+k] = x[E+k];
            end
    endtask

    // every parameter of the 2 MHz network must be given
    initial begin
        if (R1IN <= 0 || R11 <= 0 || R12 <= 0 || R21 <= 0 || R23 <= 0 || R32 <= 0 || R34 <= 0 ||
            R43 <= 0 || R45 <= 0 || R54 <= 0 || R55 <= 0)
            $fatal(1, "ladder_model: a ladder resistor is missing");
        if (RSOURCE < 0)
            $fatal(1, "ladder_model: the source resistance is missing");
        if (RLEAD1 <= 0 || RLEAD2 <= 0 || RLEAD3 <= 0 || RLEAD4 <= 0 || RLEAD5 <= 0 ||
            RSEG1 <= 0 || RSEG2 <= 0 || RSEG3 <= 0 || RSEG4 <= 0 || RSEG5 <= 0)
            $fatal(1, "ladder_model: a lead resistor is missing");
        if (CINT1 <= 0 || CINT2 <= 0 || CINT3 <= 0 || CINT4 <= 0 || CINT5 <= 0)
            $fatal(1, "ladder_model: an integrating capacitor is missing");
        if (CA13 <= 0 || CA31 <= 0 || CA35 <= 0 || CA53 <= 0)
            $fatal(1, "ladder_model: a feedforward capacitor is missing");
        if (CSUM1 <= 0 || CSUM2 <= 0 || CSUM3 <= 0 || CSUM4 <= 0 || CSUM5 <= 0 ||
            CK1 < 0 || CK2 < 0 || CK3 < 0 || CK4 < 0 || CK5 < 0)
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
        in_bw10 = 1'b0;
        discretise();
    end

    always #(STEP_NS) begin
        if (^{trim, test, bw10} === 1'bx)
            $fatal(1, "ladder_model: trim, test or bw10 is unknown at %0t", $time);
        if (trim !== code || test !== in_test || bw10 !== in_bw10) begin
            logic was_wide;
            was_wide = wide;
            code = trim;
            in_test = test;
            in_bw10 = bw10;
            discretise();
            carry_over(was_wide);
        end

        // Van der Pol limiter: a conductance growing with the square of the output, which
        // cancels the negative resistor's on average at the given amplitude
        limit_gain = 4.0 / 3.0 / RNEG / (LOOP_AMPLITUDE * LOOP_AMPLITUDE);
        limit_current = in_test ? limit_gain * x[Y+4] * x[Y+4] * (x[Y+4] - x[E+4]) : 0.0;
        for (int row = 0; row < active; row++) begin
            real sum;
            sum = gamma[row*INPUTS] * vin + gamma[row*INPUTS+1] * limit_current;
            for (int column = 0; column < active; column++)
                sum += phi[row*STATES+column] * x[column];
            next[row] = sum;
        end
        for (int row = 0; row < active; row++) x[row] = next[row];

        vout = x[Y+4];
        comp = x[Y+4] > 0.0;
    end

endmodule
