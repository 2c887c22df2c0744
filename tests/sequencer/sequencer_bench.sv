`timescale 1ns/1ps

module sequencer_bench;

    // committed states, as the falling edge stores them
    localparam logic [1:0] ACTIVE = 2'b00;
    localparam logic [1:0] DRAIN  = 2'b01;
    localparam logic [1:0] WAKE   = 2'b10;
    localparam logic [1:0] SLEEP  = 2'b11;

    localparam int unsigned SEED = 32'h9E3779B9;
    localparam int RANDOM_CYCLES = 4000;
    localparam real MARGIN_NS = 0.01;
    // half of the 1 ps time step
    localparam real SAME_NS = 0.0005;

    // pins
    logic clk = 1'b0;
    logic en = 1'b0;
    logic we = 1'b0;
    logic [3:0] addr = '0;
    logic [15:0] din = '0;
    logic [15:0] dout;
    logic sleep_req = 1'b1;
    logic rst_n = 1'b1;
    logic ready;
    /* verilator lint_off UNUSEDSIGNAL */
    real charge_vdd, charge_vdda;
    /* verilator lint_on UNUSEDSIGNAL */

    solsleepram model (
        .clk(clk),
        .en(en),
        .we(we),
        .addr(addr),
        .din(din),
        .dout(dout),
        .sleep_req(sleep_req),
        .rst_n(rst_n),
        .ready(ready),
        .charge_vdd(charge_vdd),
        .charge_vdda(charge_vdda)
    );

    // times from the model's parameter file
    real period_ns, sae_ns, sense_rise_ns, sense_fall_ns, recovery_ns;
    real launch_ns, rise_ns, fall_ns, settled_ns;

    task automatic read_timing();
        string path, name;
        real value;
        int file, count;
        logic [4:0] seen = '0;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "sequencer bench: no +params=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "sequencer bench: cannot open %s", path);
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %f\n", name, value);
            if (count != 2)
                $fatal(1, "sequencer bench: unreadable line in %s", path);
            case (name)
                "period_ns":     begin period_ns = value; seen[0] = 1'b1; end
                "sae_ns":        begin sae_ns = value; seen[1] = 1'b1; end
                "sense_rise_ns": begin sense_rise_ns = value; seen[2] = 1'b1; end
                "sense_fall_ns": begin sense_fall_ns = value; seen[3] = 1'b1; end
                "recovery_ns":   begin recovery_ns = value; seen[4] = 1'b1; end
                default: ;
            endcase
        end
        $fclose(file);
        if (seen != '1)
            $fatal(1, "sequencer bench: %s lacks a time (found %b of period, sae, rise, fall, recovery)", path, seen);
        launch_ns = period_ns / 10;
        rise_ns = sae_ns + sense_rise_ns;
        fall_ns = sae_ns + sense_fall_ns;
        settled_ns = rise_ns > fall_ns ? rise_ns : fall_ns;
    endtask

    // checks
    int checks = 0;
    int failures = 0;
    int failed[string];

    task automatic check(input bit condition, input string name, input string detail = "");
        checks++;
        if (!condition) begin
            failures++;
            if (!failed.exists(name))
                failed[name] = 0;
            failed[name]++;
            // only the first 60 failures are printed; the tally at the end names every failed check
            if (failures <= 60)
                $display("FAIL %s at %.3f ns%s", name, $realtime, detail);
        end
    endtask

    function automatic bit same_time(real a, real b);
        return a - b < SAME_NS && b - a < SAME_NS;
    endfunction

    // state table
    function automatic logic [1:0] next_state(logic [1:0] state, logic request);
        case (state)
            ACTIVE:  return request ? DRAIN : ACTIVE;
            DRAIN:   return request ? SLEEP : ACTIVE;
            SLEEP:   return request ? SLEEP : WAKE;
            default: return request ? SLEEP : ACTIVE;
        endcase
    endfunction

    // {sleep, iso, ready} from the committed state and the request taken at the last rising
    // edge: a request drops ready at once and a dropped one raises it in drain, the header
    // closes at once on wake, and iso and the header follow the state at the falling edge
    function automatic logic [2:0] outputs_of(logic [1:0] state, logic request);
        case ({state, request})
            {ACTIVE, 1'b0}: return 3'b001;
            {ACTIVE, 1'b1}: return 3'b000;
            {DRAIN, 1'b0}:  return 3'b001;
            {DRAIN, 1'b1}:  return 3'b000;
            {SLEEP, 1'b0}:  return 3'b010;
            {SLEEP, 1'b1}:  return 3'b110;
            {WAKE, 1'b0}:   return 3'b010;
            default:        return 3'b010;
        endcase
    endfunction

    function automatic int index_of(logic [1:0] state);
        case (state)
            ACTIVE:  return 0;
            DRAIN:   return 1;
            SLEEP:   return 2;
            default: return 3;
        endcase
    endfunction

    function automatic string state_name(logic [1:0] state);
        case (state)
            ACTIVE:  return "active";
            DRAIN:   return "drain";
            SLEEP:   return "sleep";
            default: return "wake";
        endcase
    endfunction

    function automatic string phase_name(bit clock_high);
        if (clock_high)
            return "high";
        return "low";
    endfunction

    function automatic logic [1:0] state_of(int index);
        case (index)
            0:       return ACTIVE;
            1:       return DRAIN;
            2:       return SLEEP;
            default: return WAKE;
        endcase
    endfunction

    // reference model
    logic [1:0] expected_state = SLEEP;
    logic expected_request = 1'b1;
    bit expected_released = 1'b0;
    bit expected_known = 1'b0;
    logic [15:0] expected_memory [16];
    bit written [16];
    logic [15:0] expected_latch = '0;
    bit phase = 1'b0;
    int edges [2];
    int taken [2][4][2];
    int resets [2][4][2];
    int reads [2];
    int writes [2];
    int ignored [2];

    function automatic logic [2:0] expected_outputs();
        return outputs_of(expected_state, expected_request);
    endfunction

    // the state that the next falling edge commits, as decided at the last rising edge
    function automatic logic [1:0] decided_state();
        if (clk && expected_released)
            return next_state(expected_state, expected_request);
        return expected_state;
    endfunction

    function automatic logic [2:0] seen_outputs();
        return {model.sequencer.sleep, model.sequencer.iso, ready};
    endfunction

    // after a wrong state the reference follows the model, so that one fault is not counted at every later edge
    task automatic check_outputs(input string name);
        logic [2:0] seen = seen_outputs();
        logic [1:0] seen_state = model.sequencer.mode;
        logic seen_request = model.sequencer.request;
        if (!expected_known)
            return;
        check(seen == expected_outputs() && seen_state == expected_state && seen_request == expected_request, name,
              $sformatf(": {sleep, iso, ready} %b, state %b, request %b, expected %b in %s, request %b", seen,
                        seen_state, seen_request, expected_outputs(), state_name(expected_state), expected_request));
        expected_state = seen_state;
        expected_request = seen_request;
    endtask

    // the model against the reference, and the reference's decision against the bench's
    task automatic check_mode(input logic [1:0] state, input string name);
        check(decided_state() == state, name, $sformatf(": the reference decided %s", state_name(decided_state())));
        check_outputs({name, ": outputs"});
    endtask

    // ready high with the header open or the outputs isolated lets an access through in sleep
    always @(ready or model.sequencer.sleep or model.sequencer.iso)
        if (expected_known)
            check(!(ready && (model.sequencer.sleep || model.sequencer.iso)), "ready never with sleep or iso",
                  $sformatf(": {sleep, iso, ready} %b", seen_outputs()));

    // bits that fall change at fall_ns after the edge, bits that rise at rise_ns
    function automatic logic [15:0] sensed_at(logic [15:0] old_word, logic [15:0] new_word, real offset_ns);
        logic [15:0] word = old_word;
        if (offset_ns > fall_ns)
            word = word & new_word;
        if (offset_ns > rise_ns)
            word = word | new_word;
        return word;
    endfunction

    task automatic score();
        logic [15:0] old_word, new_word, expected;
        bit accepted, mismatch;
        real edge_ns, points [4], swap;
        forever begin
            @(posedge clk);
            edge_ns = $realtime;
            edges[phase]++;
            accepted = expected_known && en && expected_outputs()[0];
            if (expected_known && expected_released) begin
                taken[phase][index_of(expected_state)][sleep_req]++;
                expected_request = sleep_req;
            end
            if (expected_known && rst_n)
                expected_released = 1'b1;
            old_word = expected_latch;
            new_word = expected_latch;
            if (expected_known && en && !accepted)
                ignored[phase]++;
            if (accepted && we) begin
                expected_memory[addr] = din;
                written[addr] = 1'b1;
                writes[phase]++;
            end
            if (accepted && !we) begin
                check(written[addr], "bench: read of a word never written", $sformatf(": word %0d", addr));
                new_word = expected_memory[addr];
                reads[phase]++;
            end

            #(MARGIN_NS);
            if (expected_known) begin
                check_outputs("outputs after the rising edge");
                mismatch = 1'b0;
                for (int k = 0; k < 16; k++)
                    if (written[k] && model.memory[k] !== expected_memory[k])
                        mismatch = 1'b1;
                check(!mismatch, "array contents after the edge");
            end

            // dout either side of each polarity's sense time; iso is the reference's at each point
            points = '{fall_ns - MARGIN_NS, fall_ns + MARGIN_NS, rise_ns - MARGIN_NS, rise_ns + MARGIN_NS};
            for (int i = 0; i < 4; i++)
                for (int j = 0; j < 3 - i; j++)
                    if (points[j] > points[j + 1]) begin
                        swap = points[j];
                        points[j] = points[j + 1];
                        points[j + 1] = swap;
                    end
            for (int i = 0; i < 4; i++) begin
                if (edge_ns + points[i] - $realtime > SAME_NS)
                    #(edge_ns + points[i] - $realtime);
                expected = expected_outputs()[1] ? '0 : sensed_at(old_word, new_word, points[i]);
                if (expected_known)
                    check(dout === expected, "dout at the sense times",
                          $sformatf(": %.3f ns after the edge, dout %h, expected %h", points[i], dout, expected));
            end
            expected_latch = new_word;
        end
    endtask

    task automatic score_falling();
        forever begin
            @(negedge clk);
            if (expected_known && expected_released)
                expected_state = next_state(expected_state, expected_request);
            #(MARGIN_NS);
            check_outputs("outputs after the falling edge");
        end
    endtask

    task automatic watch_reset();
        forever begin
            @(rst_n);
            if (!rst_n) begin
                if (expected_known)
                    resets[phase][index_of(decided_state())][clk]++;
                expected_state = SLEEP;
                expected_request = 1'b1;
                expected_released = 1'b0;
                expected_known = 1'b1;
                #(MARGIN_NS);
                check_outputs("outputs in reset");
                check(dout === '0, "dout isolated in reset", $sformatf(": dout %h", dout));
            end else begin
                #(MARGIN_NS);
                check_outputs("outputs at reset release");
            end
        end
    endtask

    // edges of the sequencer's outputs and of dout
    real ready_rise_ns, ready_fall_ns, iso_rise_ns, iso_fall_ns, header_opened_ns, header_closed_ns, dout_change_ns;

    always @(posedge ready) ready_rise_ns <= $realtime;
    always @(negedge ready) ready_fall_ns <= $realtime;
    always @(posedge model.sequencer.iso) iso_rise_ns <= $realtime;
    always @(negedge model.sequencer.iso) iso_fall_ns <= $realtime;
    always @(posedge model.sequencer.sleep) header_opened_ns <= $realtime;
    always @(negedge model.sequencer.sleep) header_closed_ns <= $realtime;
    always @(dout) dout_change_ns <= $realtime;

    // clock, stopped low while clock_running is 0
    bit clock_running = 1'b1;

    task automatic run_clock();
        forever begin
            #(period_ns / 2);
            clk = clock_running ? !clk : 1'b0;
        end
    endtask

    // host steps: inputs change at the launch point after an edge, or in the clock's low phase
    task automatic step(input int count = 1);
        repeat (count) @(posedge clk);
        #(launch_ns);
    endtask

    task automatic to_low_phase();
        #(0.6 * period_ns);
    endtask

    // the reference takes its edge first: the host looks 1 ps after the rising edge
    task automatic after_edge();
        @(posedge clk);
        #(0.001);
    endtask

    // returns 1 ps after the rising edge that decides target
    task automatic reach(input logic [1:0] target);
        int guard = 0;
        while (decided_state() != target && guard < 8) begin
            case (target)
                ACTIVE:  sleep_req = 1'b0;
                SLEEP:   sleep_req = 1'b1;
                DRAIN:   sleep_req = decided_state() == ACTIVE;
                default: sleep_req = decided_state() != SLEEP;
            endcase
            after_edge();
            guard++;
        end
        check(decided_state() == target, "bench: state reached", $sformatf(": %s", state_name(target)));
    endtask

    task automatic go_to(input logic [1:0] target);
        real edge_ns = $realtime;
        reach(target);
        if ($realtime > edge_ns)
            #(launch_ns - 0.001);
    endtask

    task automatic write(input logic [3:0] word, input logic [15:0] data);
        en = 1'b1;
        we = 1'b1;
        addr = word;
        din = data;
        step();
        en = 1'b0;
    endtask

    task automatic read(input logic [3:0] word);
        en = 1'b1;
        we = 1'b0;
        addr = word;
        step();
        en = 1'b0;
    endtask

    task automatic read_back(input string name);
        go_to(ACTIVE);
        sleep_req = 1'b0;
        for (int k = 0; k < 16; k++) begin
            read(4'(k));
            #(settled_ns + MARGIN_NS - launch_ns);
            check(dout === expected_memory[k], name, $sformatf(": word %0d, dout %h, expected %h", k, dout,
                                                               expected_memory[k]));
            step();
        end
    endtask

    function automatic logic [15:0] word_of(int k);
        return 16'(16'h1111 * k) ^ 16'h0F0F;
    endfunction

    // power-up, reset held across edges that would wake; the edge that takes the release stays in sleep
    task automatic power_up();
        #(launch_ns);
        rst_n = 1'b0;
        #(MARGIN_NS);
        check_mode(SLEEP, "power-up: reset puts the sequencer in sleep");
        sleep_req = 1'b0;
        step(2);
        check_mode(SLEEP, "power-up: sleep held while reset is low");
        to_low_phase();
        rst_n = 1'b1;
        step();
        check_mode(SLEEP, "power-up: sleep at the edge that takes the release");
        check(seen_outputs() == 3'b110, "power-up: header open at the edge that takes the release");
        sleep_req = 1'b1;
        step(3);
        check_mode(SLEEP, "power-up: sleep stays with sleep_req high");
        sleep_req = 1'b0;
        step();
        check_mode(WAKE, "power-up: wake at the edge that sees sleep_req low");
        step();
        check_mode(ACTIVE, "power-up: active at the next edge");
    endtask

    // address-unique words, then opposite words that time each polarity
    task automatic fill();
        real edge_ns;
        for (int k = 0; k < 16; k++)
            write(4'(k), word_of(k));
        read_back("fill: read back");

        write(0, 16'h0000);
        write(15, 16'hFFFF);
        read(0);
        step();
        for (int k = 0; k < 2; k++) begin
            en = 1'b1;
            we = 1'b0;
            addr = k == 0 ? 4'd15 : 4'd0;
            @(posedge clk);
            edge_ns = $realtime;
            #(launch_ns);
            en = 1'b0;
            #(settled_ns + MARGIN_NS - launch_ns);
            if (k == 0)
                check(same_time(dout_change_ns - edge_ns, rise_ns) && dout === 16'hFFFF, "fill: rising read time",
                      $sformatf(": %.3f ns, expected %.3f ns", dout_change_ns - edge_ns, rise_ns));
            else
                check(same_time(dout_change_ns - edge_ns, fall_ns) && dout === 16'h0000, "fill: falling read time",
                      $sformatf(": %.3f ns, expected %.3f ns", dout_change_ns - edge_ns, fall_ns));
            step();
        end
        write(0, word_of(0));
        write(15, word_of(15));
    endtask

    // wake count: E0 closes the header, ready rises and iso falls at E1's falling edge, the held read is
    // accepted at E2
    task automatic wake_count();
        real e0, e1, e2;
        go_to(ACTIVE);
        read(3);
        go_to(SLEEP);
        step();

        sleep_req = 1'b0;
        en = 1'b1;
        we = 1'b0;
        addr = 9;
        @(posedge clk);
        e0 = $realtime;
        #(MARGIN_NS);
        check_mode(WAKE, "wake: wake after E0");
        check(same_time(header_closed_ns, e0), "wake: header closes at E0");
        #(settled_ns);
        check(dout === '0, "wake: dout isolated in wake", $sformatf(": dout %h", dout));

        @(posedge clk);
        e1 = $realtime;
        #(MARGIN_NS);
        check_mode(ACTIVE, "wake: active decided at E1");
        check(!ready && iso_rise_ns < e0 && dout === '0, "wake: ready low and iso high in E1's high phase");
        #(e1 + period_ns / 2 + MARGIN_NS - $realtime);
        check(same_time(ready_rise_ns, e1 + period_ns / 2), "wake: ready rises at E1's falling edge",
              $sformatf(": %.3f ns after E0", ready_rise_ns - e0));
        check(same_time(iso_fall_ns, e1 + period_ns / 2), "wake: iso falls at E1's falling edge");
        check(dout === word_of(3), "wake: latch word back on dout, held read not accepted at E1",
              $sformatf(": dout %h", dout));

        @(posedge clk);
        e2 = $realtime;
        #(launch_ns);
        en = 1'b0;
        #(settled_ns + MARGIN_NS - launch_ns);
        check(dout === word_of(9), "wake: held read accepted at E2", $sformatf(": dout %h", dout));
        check(same_time(dout_change_ns - e2, settled_ns), "wake: held read's access time",
              $sformatf(": %.3f ns", dout_change_ns - e2));
        step();
    endtask

    // a read at the request's edge reaches dout in drain, is held through sleep and comes back after wake
    task automatic drain_and_hold();
        real request_ns;
        go_to(ACTIVE);
        sleep_req = 1'b1;
        en = 1'b1;
        we = 1'b0;
        addr = 5;
        @(posedge clk);
        request_ns = $realtime;
        #(launch_ns);
        en = 1'b0;
        check_mode(DRAIN, "drain: drain after the request's edge");
        check(same_time(ready_fall_ns, request_ns), "drain: ready falls at the request's edge");
        #(request_ns + period_ns - MARGIN_NS - $realtime);
        check(dout === word_of(5), "drain: read reaches dout before the second edge", $sformatf(": dout %h", dout));
        check(dout_change_ns < request_ns + period_ns, "drain: dout settles within the drain cycle");

        // the header opens and iso rises at the second edge's falling edge, where the clock may stop
        @(posedge clk);
        #(MARGIN_NS);
        check_mode(SLEEP, "drain: sleep decided at the second edge");
        check(dout === word_of(5) && iso_rise_ns < request_ns, "drain: iso low through the second edge's high phase");
        #(request_ns + 1.5 * period_ns + MARGIN_NS - $realtime);
        check(same_time(iso_rise_ns, request_ns + 1.5 * period_ns), "drain: iso rises at the second falling edge");
        check(same_time(header_opened_ns, request_ns + 1.5 * period_ns),
              "drain: header opens at the second falling edge");
        check(dout === '0, "drain: dout isolated in sleep", $sformatf(": dout %h", dout));

        // clock stopped low for 1 us of sleep
        clock_running = 1'b0;
        repeat (4) begin
            #(50 * period_ns);
            check(!clk && dout === '0, "sleep: dout isolated with the clock stopped", $sformatf(": dout %h", dout));
            check_mode(SLEEP, "sleep: sleep with the clock stopped");
        end
        clock_running = 1'b1;
        step(2);

        sleep_req = 1'b0;
        step();
        check(dout === '0, "sleep: dout isolated in wake", $sformatf(": dout %h", dout));
        step();
        check_mode(ACTIVE, "sleep: active decided after wake");
        to_low_phase();
        check(dout === word_of(5), "sleep: word read before sleep back on dout after wake", $sformatf(": dout %h", dout));
    endtask

    // sleep_req dropped in drain and raised again in wake, with writes offered while ready is 0
    task automatic toggles();
        real edge_ns, wake_ns;
        go_to(ACTIVE);
        sleep_req = 1'b1;
        step();
        check_mode(DRAIN, "toggle: drain");
        sleep_req = 1'b0;
        en = 1'b1;
        we = 1'b1;
        addr = 2;
        din = ~word_of(2);
        step();
        en = 1'b0;
        edge_ns = $realtime - launch_ns;
        check_mode(ACTIVE, "toggle: active again when sleep_req falls in drain");
        check(same_time(ready_rise_ns, edge_ns), "toggle: ready rises at the edge that cancels drain");

        go_to(SLEEP);
        sleep_req = 1'b0;
        step();
        wake_ns = $realtime - launch_ns;
        check_mode(WAKE, "toggle: wake");
        check(same_time(header_closed_ns, wake_ns), "toggle: header closes at E0");
        sleep_req = 1'b1;
        en = 1'b1;
        we = 1'b1;
        addr = 4;
        din = ~word_of(4);
        step();
        en = 1'b0;
        edge_ns = $realtime - launch_ns;
        check_mode(SLEEP, "toggle: sleep again when sleep_req rises in wake");
        to_low_phase();
        check(same_time(header_opened_ns, edge_ns + period_ns / 2),
              "toggle: header opens again at E1's falling edge");
        check(ready_rise_ns < wake_ns, "toggle: ready does not rise in the short wake");
        step();
        check_mode(SLEEP, "toggle: sleep stays");
        read_back("toggle: no write while ready is 0");
    endtask

    // each state takes both values of sleep_req, changed at six points of the cycle before the edge
    task automatic state_table();
        real offsets [6];
        real edge_ns;
        logic [1:0] after;
        offsets = '{MARGIN_NS, 0.25 * period_ns, 0.5 * period_ns - MARGIN_NS, 0.5 * period_ns + MARGIN_NS,
                    0.75 * period_ns, period_ns - MARGIN_NS};
        for (int i = 0; i < 4; i++)
            for (int level = 0; level < 2; level++)
                foreach (offsets[k]) begin
                    string name = $sformatf("table: %s taking sleep_req %0d set %.2f ns after the edge before",
                                            state_name(state_of(i)), level, offsets[k]);
                    reach(state_of(i));
                    edge_ns = $realtime - 0.001;
                    #(edge_ns + offsets[k] - $realtime);
                    sleep_req = 1'(level);
                    after = next_state(state_of(i), 1'(level));

                    @(posedge clk);
                    #(MARGIN_NS);
                    check(seen_outputs() == outputs_of(state_of(i), 1'(level)), {name, ": outputs after the rising edge"},
                          $sformatf(": %b", seen_outputs()));
                    #(0.5 * period_ns);
                    check(seen_outputs() == outputs_of(after, 1'(level)) && model.sequencer.mode == after,
                          {name, ": state after the falling edge"},
                          $sformatf(": %b, state %b", seen_outputs(), model.sequencer.mode));
                end
    endtask

    // sleep_req pulses between edges: only the level at the edge counts
    task automatic glitch_in(input logic [1:0] state, input logic level);
        go_to(state);
        sleep_req = level;
        #(0.2 * period_ns);
        sleep_req = !level;
        #(0.3 * period_ns);
        sleep_req = level;
        step();
        check_mode(next_state(state, level), $sformatf("glitch: %s with sleep_req %0d at the edge", state_name(state),
                                                       level));
    endtask

    // write offers at every edge with ready low, from the request to the edge that raises ready
    task automatic no_access();
        go_to(ACTIVE);
        sleep_req = 1'b1;
        step();
        for (int k = 0; k < 4; k++) begin
            en = 1'b1;
            we = 1'b1;
            addr = 4'(k + 8);
            din = ~word_of(k + 8);
            sleep_req = k < 2;
            step();
        end
        en = 1'b0;
        check_mode(ACTIVE, "no access: active after the offers");
        read_back("no access: no write while ready is 0");
    endtask

    task automatic reset_in(input logic [1:0] state, input bit clock_high);
        string name = $sformatf("reset in %s, clock %s", state_name(state), phase_name(clock_high));
        go_to(state);
        if (state == ACTIVE) begin
            sleep_req = 1'b0;
            read(6);
        end
        if (!clock_high)
            to_low_phase();
        check(clk == clock_high, {name, ": clock phase"});
        rst_n = 1'b0;
        #(MARGIN_NS);
        check_mode(SLEEP, {name, ": sleep at once"});
        check(dout === '0, {name, ": dout isolated at once"});

        sleep_req = 1'b0;
        step();
        check_mode(SLEEP, {name, ": sleep held through an edge"});
        step();
        if (!clock_high)
            to_low_phase();
        rst_n = 1'b1;
        #(MARGIN_NS);
        check_mode(SLEEP, {name, ": sleep at release"});
        step();
        check_mode(SLEEP, {name, ": sleep at the edge that takes the release"});
        step();
        check_mode(WAKE, {name, ": wake at the edge after it"});
        step();
        check_mode(ACTIVE, {name, ": active decided at the next edge"});
        to_low_phase();
        if (state == ACTIVE)
            check(dout === word_of(6), {name, ": read in flight reaches the latch"}, $sformatf(": dout %h", dout));
    endtask

    task automatic reset_stopped();
        go_to(SLEEP);
        to_low_phase();
        clock_running = 1'b0;
        #(4 * period_ns);
        rst_n = 1'b0;
        #(MARGIN_NS);
        check_mode(SLEEP, "reset with the clock stopped: sleep");
        #(2 * period_ns);
        rst_n = 1'b1;
        #(2 * period_ns);
        check_mode(SLEEP, "reset with the clock stopped: sleep after release");
        clock_running = 1'b1;
        step();
        check_mode(SLEEP, "reset with the clock stopped: sleep at the edge that takes the release");
    endtask

    // random host: sleep_req in runs, accesses mostly when ready, rare resets, glitches and clock stops
    int unsigned random_state = SEED;

    function automatic int unsigned draw(int unsigned range);
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return random_state % range;
    endfunction

    function automatic int run_length();
        int unsigned choice = draw(100);
        if (choice < 35)
            return 1;
        if (choice < 55)
            return 2;
        if (choice < 85)
            return 3 + int'(draw(6));
        return 9 + int'(draw(32));
    endfunction

    function automatic logic [15:0] random_word();
        case (draw(8))
            0:       return 16'h0000;
            1:       return 16'hFFFF;
            2:       return 16'hAAAA;
            3:       return 16'h5555;
            default: return 16'(draw(65536));
        endcase
    endfunction

    task automatic random_stretch();
        int run = 0;
        int unsigned choice;
        real stop_ns;
        while (edges[1] < RANDOM_CYCLES) begin
            if (run == 0) begin
                sleep_req = !sleep_req;
                run = run_length();
            end
            run--;
            en = ready ? draw(10) < 7 : draw(10) == 0;
            we = draw(2) == 1;
            addr = 4'(draw(16));
            din = random_word();

            choice = draw(1000);
            if (choice < 6) begin
                if (draw(2) == 1)
                    to_low_phase();
                rst_n = 1'b0;
                if (draw(2) == 1)
                    #(0.2 * period_ns);
                else
                    step(int'(draw(3)) + 1);
                rst_n = 1'b1;
                step();
            end else if (choice < 40) begin
                #(0.2 * period_ns);
                sleep_req = !sleep_req;
                #(0.3 * period_ns);
                sleep_req = !sleep_req;
                step();
            end else if (choice < 60 && decided_state() == SLEEP && sleep_req) begin
                stop_ns = (2 + draw(200)) * period_ns;
                clock_running = 1'b0;
                #(stop_ns);
                clock_running = 1'b1;
                step();
            end else
                step();
        end
        en = 1'b0;
    endtask

    task automatic coverage(input bit which, input string name);
        for (int i = 0; i < 4; i++)
            for (int level = 0; level < 2; level++)
                check(taken[which][i][level] > 0, $sformatf("%s: %s taking sleep_req %0d covered", name,
                                                            state_name(state_of(i)), level));
        check(reads[which] > 0 && writes[which] > 0 && ignored[which] > 0, {name, ": accepted and ignored accesses"});
    endtask

    function automatic int random_resets();
        int count = 0;
        for (int i = 0; i < 4; i++)
            count += resets[1][i][0] + resets[1][i][1];
        return count;
    endfunction

    initial begin
        read_timing();
        check(settled_ns + MARGIN_NS < period_ns / 2, "parameters: a read settles before the falling edge");
        check(recovery_ns < 2 * period_ns, "parameters: the rail recovers before E2");
        fork
            run_clock();
            score();
            score_falling();
            watch_reset();
        join_none

        power_up();
        fill();
        wake_count();
        drain_and_hold();
        toggles();
        state_table();
        for (int i = 0; i < 4; i++) begin
            glitch_in(state_of(i), 1'b0);
            glitch_in(state_of(i), 1'b1);
        end
        no_access();
        for (int i = 0; i < 4; i++) begin
            reset_in(state_of(i), 1'b1);
            reset_in(state_of(i), 1'b0);
        end
        reset_stopped();

        coverage(0, "directed");
        for (int i = 0; i < 4; i++)
            for (int c = 0; c < 2; c++)
                check(resets[0][i][c] > 0, $sformatf("directed: reset in %s with the clock %s covered",
                                                     state_name(state_of(i)), phase_name(c == 1)));

        phase = 1'b1;
        random_stretch();
        phase = 1'b0;
        read_back("random: read back");
        coverage(1, "random");

        foreach (failed[name])
            $display("failed check %s: %0d", name, failed[name]);
        $display("cycles = %0d", edges[0] + edges[1]);
        $display("random_reads = %0d", reads[1]);
        $display("random_writes = %0d", writes[1]);
        $display("random_ignored = %0d", ignored[1]);
        $display("random_resets = %0d", random_resets());
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
