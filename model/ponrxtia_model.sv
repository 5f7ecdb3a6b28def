// Real-number model of the receiver from the photodiode current to the comparator's decision.
`timescale 1ps / 1ps

module ponrxtia_model #(
    parameter real    ZT_OHM       = 450.0,    // midband differential transimpedance
    parameter real    F0_HZ        = 5.0e9,    // pole pair
    parameter real    Q            = 0.7,
    parameter real    NOISE_A_RTHZ = 15e-12,   // input-referred noise density, white
    parameter real    OFFSET_V     = 0.0,      // output offset with the DAC balanced
    parameter real    DAC_UNIT_V   = 1.025e-3, // half unit at the output, so the step is two
    parameter real    CMP_OFFSET_V = 0.0,      // comparator, input-referred
    parameter real    CMP_NOISE_V  = 0.0,      // comparator and sense path, rms a decision
    parameter real    SENSE_TAU_S  = 0.5e-9,   // sense gate against its hold capacitor
    parameter real    PD_OUT_V     = 0.0,      // outp - outn while powered down
    parameter real    WAKE_TAU_S   = 100e-9,   // return from the idle level after pd falls
    parameter real    LOOP_SLOW_HZ = 300e3,    // high-pass corner of the average-photocurrent loop
    parameter real    LOOP_FAST_HZ = 15e6,
    parameter real    LOOP_RANGE_A = 0.0,      // largest average current the loop takes; 0 for no loop
    parameter real    LOOP_START_A = 0.0,      // current the loop takes at time zero
    parameter real    STEP_S       = 1e-12,
    parameter integer SEED         = 1
) (
    input  real        photocurrent,  // A, into in
    input  logic [5:0] code,
    input  logic       half,
    input  logic       sense,
    input  logic       swap,          // sense gates crossed
    input  logic       strobe,
    input  logic       pd,            // powered down
    input  logic       fast,          // loop at its fast corner
    output real        out,           // outp - outn, V
    output logic       decision       // comparator's p input above its n input at the last strobe
);

    localparam real PI    = 3.14159265358979;
    localparam real OMEGA = 2.0 * PI * F0_HZ;

    // CASE SETTINGS
    // The parameters set the first case. A bench that runs its cases one after
    // another calls restart at the start of each later one.
    real    offset       = OFFSET_V;
    real    noise_a_rthz = NOISE_A_RTHZ;
    real    cmp_offset   = CMP_OFFSET_V;
    real    cmp_noise    = CMP_NOISE_V;
    integer seed         = SEED;
    logic   running      = 1'b1;   // a bench halts the model between cases

    real    noise_current;
    real    position;   // pole pair state, V
    real    velocity;   // its derivative, V/s
    real    trim;       // DAC at the output
    real    held;       // comparator input behind the sense gates, p less n
    real    active;     // output of the running front end, V
    real    asleep;     // share of the idle level in the output, 1 in power-down
    real    removed;    // average photocurrent the loop takes out of in, A
    real    corner_hz;

    // Zero-mean Gaussian sample of unit variance
    function automatic real gaussian();
        return $dist_normal(seed, 0, 1_000_000) * 1e-6;
    endfunction

    initial begin
        position = 0.0;
        velocity = 0.0;
        held     = 0.0;
        asleep   = 0.0;
        removed  = LOOP_START_A;
        decision = 1'b0;
    end

    // The caller must let a step due at the same time go first (#0), so that the
    // case's first step falls one step after the restart, as at time zero.
    task restart(input real offset_v, input real noise_density, input real comparator_offset_v,
                 input real comparator_noise_v, input integer seed_value);
        offset       = offset_v;
        noise_a_rthz = noise_density;
        cmp_offset   = comparator_offset_v;
        cmp_noise    = comparator_noise_v;
        seed         = seed_value;
        position     = 0.0;
        velocity     = 0.0;
        held         = 0.0;
        asleep       = 0.0;
        removed      = LOOP_START_A;
        decision     = 1'b0;
        running      = 1'b1;
    endtask

    // Stepping stops after the step in progress, until the next restart.
    task halt();
        running = 1'b0;
    endtask

    // SIGNAL PATH
    // The pair is integrated by semi-implicit Euler, which keeps Q at these steps
    // (omega times the step near 0.03). White noise sampled every step has a
    // bandwidth of half the step rate, hence the square root.
    always begin
        wait (running);
        #(STEP_S * 1e12);
        noise_current = noise_a_rthz == 0.0 ? 0.0 : noise_a_rthz * $sqrt(0.5 / STEP_S) * gaussian();

        // Loop: d(removed)/dt = 2 pi fc (photocurrent - removed), within 0 to LOOP_RANGE_A,
        // so the pair sees the photocurrent through a first-order high-pass at fc and
        // any average beyond the range as offset. Its integrator holds in power-down.
        if (!pd && LOOP_RANGE_A > 0.0) begin
            corner_hz = fast ? LOOP_FAST_HZ : LOOP_SLOW_HZ;
            removed  += 2.0 * PI * corner_hz * STEP_S * (photocurrent - removed);
            if (removed > LOOP_RANGE_A)
                removed = LOOP_RANGE_A;
            if (removed < 0.0)
                removed = 0.0;
        end

        velocity += STEP_S * (OMEGA * OMEGA * (ZT_OHM * (photocurrent - removed + noise_current) - position)
                              - OMEGA / Q * velocity);
        position += STEP_S * velocity;

        // k half units sit on the outp side, and each lowers outp - outn
        trim   = DAC_UNIT_V * (63.5 - (2 * code + half));
        active = position + offset + trim;

        // Power-down: out = asleep PD_OUT_V + (1 - asleep) active, with asleep held at 1
        // while pd is high and falling as exp(-t / WAKE_TAU_S) after it. Below 1e-9 it
        // is taken as zero, so the usual step costs no more than before.
        if (pd)
            asleep = 1.0;
        else if (asleep > 1e-9)
            asleep -= STEP_S / WAKE_TAU_S * asleep;
        else
            asleep = 0.0;
        out = asleep == 0.0 ? active : asleep * PD_OUT_V + (1.0 - asleep) * active;

        if (sense)
            held += STEP_S / SENSE_TAU_S * ((swap ? -out : out) - held);
    end

    // COMPARATOR
    always @(posedge strobe)
        decision <= held + cmp_offset + (cmp_noise == 0.0 ? 0.0 : cmp_noise * gaussian()) > 0.0;

endmodule
