// anp_tx real-number model
`timescale 1ps/1ps
module anp_tx_model (
    input  logic       active,
    input  logic       clk,
    input  logic       data,
    input  logic       gen_en,
    input  logic       vco_en,
    input  logic       mix_en,
    input  logic [4:0] code,
    input  real        vtune,
    output real        lf,
    output real        vlo,
    output real        vprim,
    output real        vout
);

    localparam real PI = 3.14159265358979;
    localparam integer TABLE = 2048;
    localparam integer TUNE = 8;
    localparam integer LAUNCHES = 4;

    // Generator: lf of one pulse of each bit, from the generator run
    real    pulse_one [0:TABLE-1];
    real    pulse_zero [0:TABLE-1];
    integer pulse_points = 0;
    real    pulse_step_s, pulse_start_s;
    integer lobe_boundary;
    real    jitter_s;

    // VCO: frequency against vtune and its wake after enable
    real    tune_v [0:TUNE-1];
    real    tune_hz [0:TUNE-1];
    integer tune_points = 0;
    real    lo_amplitude_v, wake_delay_s, wake_tau_s;

    // Mixer: currents into the primary relative to the LO's phase
    real    feed_re_a, feed_im_a, trim_re_a, trim_im_a;
    real    conv1_re, conv1_im, conv2_re, conv2_im, conv3_re, conv3_im;

    // Output network per side
    real    section_henry, coupling, section_ohm, pad_farad, load_ohm, prim_farad, prim_siemens;

    // Simulation step and state
    real    step_s = 1.0e-12;
    integer seed = 1;
    real    phase = 0.0;
    real    enabled_at = -1.0;
    real    launch_time [0:LAUNCHES-1];
    integer launch_bit [0:LAUNCHES-1];
    real    launch_shift [0:LAUNCHES-1];
    integer next_launch = 0;
    logic   armed = 1'b0;
    logic   armed_bit = 1'b0;
    real    state [0:3];
    real    next_state [0:3];
    real    phi [0:3][0:3];
    real    gamma [0:3];
    real    current_now = 0.0;

    // Read the parameter file, one name, index and value a line
    task automatic load_parameters(input string path);
        integer handle, index, count;
        string  name;
        real    value;
        handle = $fopen(path, "r");
        if (handle == 0) begin
            $display("anp_tx_model: cannot open %s", path);
            $fatal(1);
        end
        count = 0;
        while ($fscanf(handle, "%s %d %f\n", name, index, value) == 3 && name != "end") begin
            count = count + 1;
            if (name == "pulse_one") pulse_one[index] = value;
            else if (name == "pulse_zero") pulse_zero[index] = value;
            else if (name == "pulse_one_points") pulse_points = $rtoi(value);
            else if (name == "pulse_step_s") pulse_step_s = value;
            else if (name == "pulse_start_s") pulse_start_s = value;
            else if (name == "jitter_s") jitter_s = value;
            else if (name == "tune_v") tune_v[index] = value;
            else if (name == "tune_hz") tune_hz[index] = value;
            else if (name == "tune_v_points") tune_points = $rtoi(value);
            else if (name == "lo_amplitude_v") lo_amplitude_v = value;
            else if (name == "wake_delay_s") wake_delay_s = value;
            else if (name == "wake_tau_s") wake_tau_s = value;
            else if (name == "feed_re_a") feed_re_a = value;
            else if (name == "feed_im_a") feed_im_a = value;
            else if (name == "trim_re_a") trim_re_a = value;
            else if (name == "trim_im_a") trim_im_a = value;
            else if (name == "conv1_re") conv1_re = value;
            else if (name == "conv1_im") conv1_im = value;
            else if (name == "conv2_re") conv2_re = value;
            else if (name == "conv2_im") conv2_im = value;
            else if (name == "conv3_re") conv3_re = value;
            else if (name == "conv3_im") conv3_im = value;
            else if (name == "section_henry") section_henry = value;
            else if (name == "coupling") coupling = value;
            else if (name == "section_ohm") section_ohm = value;
            else if (name == "pad_farad") pad_farad = value;
            else if (name == "load_ohm") load_ohm = value;
            else if (name == "prim_farad") prim_farad = value;
            else if (name == "prim_siemens") prim_siemens = value;
        end
        $fclose(handle);
        if (pulse_points < 10 || pulse_points > TABLE || tune_points < 2 || tune_points > TUNE
                || section_henry <= 0.0 || prim_farad <= 0.0) begin
            $display("anp_tx_model: %s is incomplete (%0d lines)", path, count);
            $fatal(1);
        end
    endtask

    // Find where the first lobe hands over to the second
    task automatic find_lobe_boundary();
        integer index, high, low;
        high = 0;
        low = 0;
        for (index = 0; index < pulse_points; index = index + 1) begin
            if (pulse_one[index] > pulse_one[high]) high = index;
            if (pulse_one[index] < pulse_one[low]) low = index;
        end
        lobe_boundary = (high < low) ? high : low;
        while (lobe_boundary < pulse_points - 1
               && (pulse_one[lobe_boundary] > 0.0) == (pulse_one[high < low ? high : low] > 0.0))
            lobe_boundary = lobe_boundary + 1;
    endtask

    // Discretize the output network with the trapezoidal rule
    // States of one side: section currents i1 (centre tap to antenna), i2 (antenna to primary),
    // antenna voltage and primary voltage. The other side is its mirror image.
    task automatic build_network();
        real a [0:3][0:3];
        real left [0:3][0:8];
        real mutual, det, pivot, factor, swap;
        integer row, column, k, best;
        mutual = coupling * section_henry;
        det = section_henry * section_henry - mutual * mutual;
        for (row = 0; row < 4; row = row + 1)
            for (column = 0; column < 4; column = column + 1)
                a[row][column] = 0.0;

        // L di/dt = [-va - R i1, va - vr - R i2]
        a[0][0] = -section_henry * section_ohm / det;
        a[0][1] = mutual * section_ohm / det;
        a[0][2] = (-section_henry - mutual) / det;
        a[0][3] = mutual / det;
        a[1][0] = mutual * section_ohm / det;
        a[1][1] = -section_henry * section_ohm / det;
        a[1][2] = (mutual + section_henry) / det;
        a[1][3] = -section_henry / det;

        // Antenna node: C dva/dt = i1 - i2 - va / (R/2)
        a[2][0] = 1.0 / pad_farad;
        a[2][1] = -1.0 / pad_farad;
        a[2][2] = -2.0 / (load_ohm * pad_farad);

        // Primary node: C dvr/dt = i2 + i_mixer - G vr
        a[3][1] = 1.0 / prim_farad;
        a[3][3] = -prim_siemens / prim_farad;

        // Invert (I - A h/2) beside (I + A h/2) and B h/2
        for (row = 0; row < 4; row = row + 1) begin
            for (column = 0; column < 4; column = column + 1) begin
                left[row][column] = (row == column ? 1.0 : 0.0) - 0.5 * step_s * a[row][column];
                left[row][column + 4] = (row == column ? 1.0 : 0.0) + 0.5 * step_s * a[row][column];
            end
            left[row][8] = (row == 3) ? 0.5 * step_s / prim_farad : 0.0;
        end
        for (column = 0; column < 4; column = column + 1) begin
            best = column;
            for (row = column + 1; row < 4; row = row + 1)
                if ((left[row][column] < 0 ? -left[row][column] : left[row][column])
                        > (left[best][column] < 0 ? -left[best][column] : left[best][column]))
                    best = row;
            for (k = 0; k < 9; k = k + 1) begin
                swap = left[column][k];
                left[column][k] = left[best][k];
                left[best][k] = swap;
            end
            pivot = left[column][column];
            for (k = 0; k < 9; k = k + 1)
                left[column][k] = left[column][k] / pivot;
            for (row = 0; row < 4; row = row + 1)
                if (row != column) begin
                    factor = left[row][column];
                    for (k = 0; k < 9; k = k + 1)
                        left[row][k] = left[row][k] - factor * left[column][k];
                end
        end
        for (row = 0; row < 4; row = row + 1) begin
            for (column = 0; column < 4; column = column + 1)
                phi[row][column] = left[row][column + 4];
            gamma[row] = left[row][8];
            state[row] = 0.0;
        end
    endtask

    // Start from the file named by +params
    initial begin
        string path;
        integer index;
        if (!$value$plusargs("params=%s", path)) begin
            $display("anp_tx_model: no +params file");
            $fatal(1);
        end
        void'($value$plusargs("step=%f", step_s));
        void'($value$plusargs("seed=%d", seed));
        load_parameters(path);
        find_lobe_boundary();
        build_network();
        for (index = 0; index < LAUNCHES; index = index + 1)
            launch_time[index] = -1.0;
        lf = 0.0;
        vlo = 0.0;
        vprim = 0.0;
        vout = 0.0;
    end

    // VCO frequency, piecewise linear in vtune
    function automatic real lo_frequency(input real volts);
        integer index;
        lo_frequency = tune_hz[0] + (volts - tune_v[0]) * (tune_hz[1] - tune_hz[0]) / (tune_v[1] - tune_v[0]);
        for (index = 1; index < tune_points - 1; index = index + 1)
            if (volts > tune_v[index])
                lo_frequency = tune_hz[index]
                    + (volts - tune_v[index]) * (tune_hz[index + 1] - tune_hz[index]) / (tune_v[index + 1] - tune_v[index]);
    endfunction

    // Amplitude envelope after enable
    function automatic real wake(input real since_s);
        if (since_s <= wake_delay_s)
            wake = 0.0;
        else
            wake = 1.0 - $exp(-(since_s - wake_delay_s) / wake_tau_s);
    endfunction

    // One pulse's lf at a time after its launch
    // Edge b's jitter moves the second lobe against the first.
    function automatic real pulse_value(input integer bit_value, input real after_s, input real shift_s);
        real position, fraction;
        integer index;
        position = (after_s - pulse_start_s) / pulse_step_s;
        if (position >= lobe_boundary)
            position = position - shift_s / pulse_step_s;
        if (position < 0.0 || position >= pulse_points - 1)
            return 0.0;
        index = $rtoi(position);
        fraction = position - index;
        if (bit_value != 0)
            return pulse_one[index] + fraction * (pulse_one[index + 1] - pulse_one[index]);
        return pulse_zero[index] + fraction * (pulse_zero[index + 1] - pulse_zero[index]);
    endfunction

    // Latch the bit on the rising edge, launch on the falling edge
    always @(posedge clk) begin
        armed <= gen_en;
        armed_bit <= data;
    end

    always @(negedge clk) begin
        if (armed) begin
            launch_time[next_launch] = $realtime * 1.0e-12;
            launch_bit[next_launch] = armed_bit;
            launch_shift[next_launch] = jitter_s * $itor($dist_normal(seed, 0, 1000000)) / 1.0e6;
            next_launch = (next_launch + 1) % LAUNCHES;
        end
    end

    always @(posedge vco_en) enabled_at = $realtime * 1.0e-12;
    always @(negedge vco_en) enabled_at = -1.0;

    // Advance every block by one step
    always begin
        real now, envelope, feed_re, feed_im, mix_re, mix_im, current_next, total;
        integer index, row;
        wait (active);
        #(step_s * 1.0e12);
        now = $realtime * 1.0e-12;

        // Generator
        total = 0.0;
        for (index = 0; index < LAUNCHES; index = index + 1)
            if (launch_time[index] >= 0.0)
                total = total + pulse_value(launch_bit[index], now - launch_time[index], launch_shift[index]);
        lf = total;

        // VCO
        envelope = (vco_en && enabled_at >= 0.0) ? wake(now - enabled_at) : 0.0;
        if (envelope > 0.0)
            phase = phase + 2.0 * PI * lo_frequency(vtune) * step_s;
        if (phase > 2.0 * PI)
            phase = phase - 2.0 * PI;
        vlo = lo_amplitude_v * envelope * $cos(phase);

        // Mixer: feed-through and trim, then the lf conversion as a cubic
        feed_re = feed_re_a + trim_re_a * ($itor(code) - 16.0);
        feed_im = feed_im_a + trim_im_a * ($itor(code) - 16.0);
        mix_re = feed_re + conv1_re * lf + conv2_re * lf * lf + conv3_re * lf * lf * lf;
        mix_im = feed_im + conv1_im * lf + conv2_im * lf * lf + conv3_im * lf * lf * lf;
        current_next = mix_en ? envelope * (mix_re * $cos(phase) - mix_im * $sin(phase)) : 0.0;

        // Output network
        for (row = 0; row < 4; row = row + 1) begin
            next_state[row] = gamma[row] * (current_now + current_next);
            for (index = 0; index < 4; index = index + 1)
                next_state[row] = next_state[row] + phi[row][index] * state[index];
        end
        for (row = 0; row < 4; row = row + 1)
            state[row] = next_state[row];
        current_now = current_next;
        vout = 2.0 * state[2];
        vprim = 2.0 * state[3];
    end

endmodule
