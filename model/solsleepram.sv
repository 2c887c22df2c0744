`timescale 1ns/1ps

module solsleepram (
    input  logic        clk,
    input  logic        en,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    output logic [15:0] dout,
    input  logic        sleep_req,
    input  logic        rst_n,
    output logic        ready,
    output real         charge_vdd,
    output real         charge_vdda
);

    // block-run figures of one corner and supply, read from +params=FILE
    real period_ns, sae_ns, sense_rise_ns, sense_fall_ns, recovery_ns;
    real q_read_vdd_fc, q_read_vdda_fc, q_write_vdd_fc, q_write_vdda_fc, q_idle_vdd_fc, q_idle_vdda_fc;
    real i_hold_vdd_na, i_hold_vdda_na, i_sleep_vdd_na, i_sleep_vdda_na;

    task automatic read_parameters();
        string path, name;
        real value;
        integer file, count, seen;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "model: no +params=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model: cannot open %s", path);
        seen = 0;
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %f\n", name, value);
            if (count != 2)
                $fatal(1, "model: unreadable line in %s", path);
            seen = seen + 1;
            case (name)
                "period_ns":       period_ns = value;
                "sae_ns":          sae_ns = value;
                "sense_rise_ns":   sense_rise_ns = value;
                "sense_fall_ns":   sense_fall_ns = value;
                "recovery_ns":     recovery_ns = value;
                "q_read_vdd_fc":   q_read_vdd_fc = value;
                "q_read_vdda_fc":  q_read_vdda_fc = value;
                "q_write_vdd_fc":  q_write_vdd_fc = value;
                "q_write_vdda_fc": q_write_vdda_fc = value;
                "q_idle_vdd_fc":   q_idle_vdd_fc = value;
                "q_idle_vdda_fc":  q_idle_vdda_fc = value;
                "i_hold_vdd_na":   i_hold_vdd_na = value;
                "i_hold_vdda_na":  i_hold_vdda_na = value;
                "i_sleep_vdd_na":  i_sleep_vdd_na = value;
                "i_sleep_vdda_na": i_sleep_vdda_na = value;
                default: $fatal(1, "model: unknown parameter %s", name);
            endcase
        end
        $fclose(file);
        if (seen != 15)
            $fatal(1, "model: %0d parameters in %s, 15 expected", seen, path);
        if (period_ns <= 0.0 || sae_ns <= 0.0 || sense_rise_ns <= 0.0 || sense_fall_ns <= 0.0)
            $fatal(1, "model: a time in %s is not positive", path);
    endtask

    initial read_parameters();

    // sequencer, the product RTL
    logic sleep, iso;

    sleep_sequencer sequencer (
        .clk(clk),
        .rst_n(rst_n),
        .sleep_req(sleep_req),
        .sleep(sleep),
        .iso(iso),
        .ready(ready)
    );

    // array and rail
    logic [15:0] memory [16];
    logic [15:0] sensed;
    real header_closed_ns;

    initial begin
        sensed = '0;
        header_closed_ns = 0.0;
    end

    always @(negedge sleep)
        header_closed_ns <= $realtime;

    // ready and sleep as the macro's transparent-low latches hold them at the rising edge;
    // both are decoded from flops that move at either clock edge, so the edge itself must not
    // sample them. in_sleep is also the mode that a stopped clock rests in.
    logic ready_latched, in_sleep;

    always_latch
        if (!clk) begin
            ready_latched = ready;
            in_sleep = sleep;
        end

    // access at the rising edge; ready and the inputs are those latched before it
    real last_edge_ns;

    initial begin
        charge_vdd = 0.0;
        charge_vdda = 0.0;
        last_edge_ns = -1.0;
    end

    always @(posedge clk) begin
        automatic real now_ns = $realtime;
        automatic logic accepted = en && ready_latched;
        automatic real idle_ns = 0.0;
        automatic real vdd_fc, vdda_fc;
        automatic logic [15:0] word;

        // charge of the cycle that this edge starts, and of the stretch beyond one cycle that the
        // edge before rested for, at the idle current of that mode
        if (accepted && we) begin
            vdd_fc = q_write_vdd_fc;
            vdda_fc = q_write_vdda_fc;
        end else if (accepted) begin
            vdd_fc = q_read_vdd_fc;
            vdda_fc = q_read_vdda_fc;
        end else begin
            vdd_fc = q_idle_vdd_fc;
            vdda_fc = q_idle_vdda_fc;
        end
        if (last_edge_ns >= 0.0 && now_ns - last_edge_ns > period_ns)
            idle_ns = now_ns - last_edge_ns - period_ns;
        vdd_fc += 1e-3 * idle_ns * (in_sleep ? i_sleep_vdd_na : i_hold_vdd_na);
        vdda_fc += 1e-3 * idle_ns * (in_sleep ? i_sleep_vdda_na : i_hold_vdda_na);
        charge_vdd <= charge_vdd + 1e-15 * vdd_fc;
        charge_vdda <= charge_vdda + 1e-15 * vdda_fc;
        last_edge_ns <= now_ns;

        if (accepted && we)
            memory[addr] <= din;

        // a read: clock to sae, then the sense amplifier and output latch per polarity;
        // a read before the rail has recovered from sleep returns a wrong word
        if (accepted && !we) begin
            word = memory[addr];
            if (now_ns - header_closed_ns < recovery_ns)
                word = ~word;
            // each branch writes only its own bits, so the two may land in one time slot
            fork
                begin
                    #(sae_ns + sense_rise_ns);
                    for (int bit_index = 0; bit_index < 16; bit_index++)
                        if (word[bit_index])
                            sensed[bit_index] <= 1'b1;
                end
                begin
                    #(sae_ns + sense_fall_ns);
                    for (int bit_index = 0; bit_index < 16; bit_index++)
                        if (!word[bit_index])
                            sensed[bit_index] <= 1'b0;
                end
            join_none
        end
    end

    // isolation holds dout at 0 in sleep and wake; the output latch keeps its word
    assign dout = iso ? '0 : sensed;

endmodule
