`timescale 1ns/1ps

module sequencer_reset;

    logic clk = 1'bx;
    logic rst_n = 1'bx;
    logic sleep_req = 1'bx;
    logic sleep, iso, ready;

    sleep_sequencer sequencer (
        .clk(clk),
        .rst_n(rst_n),
        .sleep_req(sleep_req),
        .sleep(sleep),
        .iso(iso),
        .ready(ready)
    );

    // a second sequencer whose reset is low from time 0, so that it never sees a falling edge
    logic held_sleep, held_iso, held_ready;

    sleep_sequencer held (
        .clk(clk),
        .rst_n(1'b0),
        .sleep_req(sleep_req),
        .sleep(held_sleep),
        .iso(held_iso),
        .ready(held_ready)
    );

    int samples = 0;
    int unknown_outputs = 0;

    function automatic int unknown_bits(logic [2:0] outputs);
        int count = 0;
        for (int i = 0; i < 3; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                count++;
        return count;
    endfunction

    task automatic sample(input string name);
        int unknown = unknown_bits({sleep, iso, ready});
        samples++;
        unknown_outputs += unknown;
        if (unknown != 0)
            $display("unknown output %s at %.3f ns: {sleep, iso, ready} %b, clk %b, rst_n %b, sleep_req %b",
                     name, $realtime, {sleep, iso, ready}, clk, rst_n, sleep_req);
    endtask

    task automatic sample_held(input string name);
        int unknown = unknown_bits({held_sleep, held_iso, held_ready});
        samples++;
        unknown_outputs += unknown;
        if (unknown != 0)
            $display("unknown output %s at %.3f ns: {sleep, iso, ready} %b, clk %b", name, $realtime,
                     {held_sleep, held_iso, held_ready}, clk);
    endtask

    // rst_n released at offset_ns from a rising edge r0, with sleep_req low and rising edges every 10 ns:
    // the first edge after the release takes it and stays in sleep, the edge after that wakes, and ready
    // rises at the falling edge after the next
    int release_errors = 0;

    function automatic logic [2:0] released_outputs(real time_ns, real wake_ns);
        if (time_ns < wake_ns)
            return 3'b110;
        if (time_ns < wake_ns + 15)
            return 3'b010;
        return 3'b001;
    endfunction

    task automatic sample_release(input real offset_ns, input real wake_ns, input string name);
        logic [2:0] expected = released_outputs($realtime, wake_ns);
        sample($sformatf("release %.2f ns from the edge, %s", offset_ns, name));
        if ({sleep, iso, ready} !== expected) begin
            release_errors++;
            $display("release %.2f ns from the edge, %s at %.3f ns: {sleep, iso, ready} %b, expected %b",
                     offset_ns, name, $realtime, {sleep, iso, ready}, expected);
        end
    endtask

    task automatic release_at(input real offset_ns);
        real r0, take_ns, wake_ns;
        clk = 1'b0;
        sleep_req = 1'b0;
        rst_n = 1'b0;
        r0 = $realtime + 10;
        take_ns = offset_ns < 0 ? r0 : r0 + 10;
        wake_ns = take_ns + 10;
        #0.001 sample_release(offset_ns, wake_ns, "in reset");
        fork
            for (int k = 0; k < 4; k++) begin
                #(r0 + 10 * k - 0.002 - $realtime);
                sample_release(offset_ns, wake_ns, $sformatf("before edge %0d", k));
                #0.002 clk = 1'b1;
                #0.001 sample_release(offset_ns, wake_ns, $sformatf("after edge %0d", k));
                #4.999 clk = 1'b0;
                #0.001 sample_release(offset_ns, wake_ns, $sformatf("after falling edge %0d", k));
            end
            begin
                #(r0 + offset_ns - $realtime) rst_n = 1'b1;
                #0.001 sample_release(offset_ns, wake_ns, "after the release");
            end
        join
    endtask

    // one clock cycle of 10 ns with sleep_req launched 1 ns after the rising edge
    task automatic cycle(input logic request, input string name);
        #1 sleep_req = request;
        #4 clk = 1'b0;
        sample({name, ", clock low"});
        #5 clk = 1'b1;
        #0.001;
        sample({name, ", after the edge"});
    endtask

    initial begin
        #1;
        if (unknown_bits({sleep, iso, ready}) != 3)
            $display("note: outputs before reset %b", {sleep, iso, ready});
        sample_held("reset low from time 0");

        // reset with clk and sleep_req unknown
        #9 rst_n = 1'b0;
        #0.001;
        sample("reset falls");
        #2 sample("reset held");

        // clock and request moving through every level while reset is held
        #3 clk = 1'b1;
        #0.001 sample("reset held, clk x to 1");
        #2 sleep_req = 1'b0;
        #0.001 sample("reset held, sleep_req 0");
        #3 clk = 1'bx;
        #0.001 sample("reset held, clk 1 to x");
        #2 sleep_req = 1'b1;
        #0.001 sample("reset held, sleep_req 1");
        #3 clk = 1'b0;
        #0.001 sample("reset held, clk x to 0");
        #2 sleep_req = 1'bx;
        #3 clk = 1'b1;
        #0.001 sample("reset held, clk 0 to 1");
        #5 clk = 1'bz;
        #0.001 sample("reset held, clk 1 to z");
        #5 clk = 1'b0;
        #5 clk = 1'bx;
        #0.001 sample("reset held, clk 0 to x");
        #5 clk = 1'b0;
        sample_held("reset low from time 0, clock running");

        // release with the clock stopped low and sleep_req still unknown
        #5 rst_n = 1'b1;
        #0.001 sample("release, sleep_req x");
        #10 sample("released, no edge");

        // sleep_req known from here, clock running through every state
        sleep_req = 1'b1;
        #5 clk = 1'b1;
        #0.001 sample("first edge after release");
        cycle(1'b0, "sleep to wake");
        cycle(1'b0, "wake to active");
        cycle(1'b0, "active stays");
        cycle(1'b1, "active to drain");
        cycle(1'b0, "drain to active");
        cycle(1'b1, "active to drain");
        cycle(1'b1, "drain to sleep");
        cycle(1'b1, "sleep stays");
        cycle(1'b0, "sleep to wake");
        cycle(1'b1, "wake to sleep");
        cycle(1'b0, "sleep to wake");
        cycle(1'b0, "wake to active");

        // an unknown request at an edge is a host error and its unknowns are not counted; a later reset must clear them
        #1 sleep_req = 1'bx;
        #4 clk = 1'b0;
        #5 clk = 1'b1;
        #1;
        if (unknown_bits({sleep, iso, ready}) != 0)
            $display("note: an unknown sleep_req at an edge leaves {sleep, iso, ready} at %b, not counted",
                     {sleep, iso, ready});
        clk = 1'bx;
        #1 rst_n = 1'b0;
        #0.001 sample("reset from an unknown state");
        #5 clk = 1'b0;
        #5 rst_n = 1'b1;
        sleep_req = 1'b0;
        #5 clk = 1'b1;
        #0.001 sample("wake after the second reset");
        cycle(1'b0, "active after the second reset");

        // synchronised release: low phase, just before and just after a rising edge, high phase
        #1 release_at(-5.5);
        release_at(-0.01);
        release_at(0.01);
        release_at(2.5);
        release_at(4.99);
        release_at(7.0);

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("release_errors = %0d", release_errors);
        $finish;
    end

endmodule
