`timescale 1ns / 1ps

module ldo_test_logic_tb;

    logic tst_rst_n;
    logic tst_clk   = 1'b0;
    logic tst_din   = 1'b0;
    logic tst_load  = 1'b0;
    logic sink_10u;
    logic sink_1m;
    logic sink_4m;
    logic obs_en;

    int  errors = 0;
    int  checks = 0;
    real period = 100.0;
    int  seed   = 7;
    int  resets_drawn = 0;

    ldo_test_logic dut (
        .tst_rst_n (tst_rst_n),
        .tst_clk   (tst_clk),
        .tst_din   (tst_din),
        .tst_load  (tst_load),
        .sink_10u  (sink_10u),
        .sink_1m   (sink_1m),
        .sink_4m   (sink_4m),
        .obs_en    (obs_en)
    );

    // behavioural sink: its current in uA, or -1 for enables that it has no setting for
    // (an upper leg without the 10 uA leg beneath it, both upper legs, or an unknown)
    function automatic int sink_ua(input logic on_10u, input logic on_1m, input logic on_4m);
        case ({on_10u, on_1m, on_4m})
            3'b000:  return 0;
            3'b100:  return 10;
            3'b110:  return 1000;
            3'b101:  return 4000;
            default: return -1;
        endcase
    endfunction

    function automatic int level_ua(input logic [1:0] level);
        case (level)
            2'b00:   return 0;
            2'b01:   return 10;
            2'b10:   return 1000;
            default: return 4000;
        endcase
    endfunction

    // protocol model
    // It counts the rising edges of each load phase instead of toggling, and an odd
    // count with strobe set is the 10 uA step.
    logic [3:0] model_shift = 4'b0000;
    logic [3:0] model_word  = 4'b0000;
    logic       model_fresh = 1'b1;
    int         model_edges = 0;

    always @(posedge tst_clk or negedge tst_rst_n) begin
        if (!tst_rst_n) begin
            model_shift = 4'b0000;
            model_word  = 4'b0000;
            model_fresh = 1'b1;
            model_edges = 0;
        end else if (!tst_load) begin
            model_shift = {model_shift[2:0], tst_din};
            model_fresh = 1'b1;
        end else if (model_fresh) begin
            model_word  = model_shift;
            model_fresh = 1'b0;
            model_edges = 1;
        end else begin
            model_edges = model_edges + 1;
        end
    end

    function automatic int model_ua();
        if (model_word[2] && model_edges % 2 == 1)
            return 10;
        return level_ua(model_word[1:0]);
    endfunction

    // comparison
    task automatic check(input string where);
        int got;
        int want;
        got  = sink_ua(sink_10u, sink_1m, sink_4m);
        want = model_ua();
        checks = checks + 1;
        if (got !== want || obs_en !== model_word[3]) begin
            errors = errors + 1;
            if (errors <= 20)
                $display("mismatch at %0.3f ns, %s: sink %0d uA, switch %b, expected %0d uA, switch %b",
                         $realtime, where, got, obs_en, want, model_word[3]);
        end
    endtask

    // sink changes, for the strobe's rate
    // Changes within one time step count once, because the enables may pass through
    // an intermediate value while the word and the strobe phase update together.
    real change_times [0:63];
    int  change_count = 0;
    int  sink_now     = 0;

    always @(sink_10u or sink_1m or sink_4m) begin
        if (sink_ua(sink_10u, sink_1m, sink_4m) != sink_now) begin
            if (change_count == 0 || change_times[(change_count - 1) % 64] != $realtime) begin
                change_times[change_count % 64] = $realtime;
                change_count = change_count + 1;
            end
            sink_now = sink_ua(sink_10u, sink_1m, sink_4m);
        end
    end

    function automatic int draw(input int count);
        return $unsigned($random(seed)) % count;
    endfunction

    // tester
    // Inputs change with the falling edge, as the tester drives them, and the outputs
    // are checked in the middle of each half period.
    task automatic cycle(input logic din, input logic load);
        tst_din  = din;
        tst_load = load;
        #(period / 4) check("clock low");
        #(period / 4) tst_clk = 1'b1;
        #(period / 4) check("clock high");
        #(period / 4) tst_clk = 1'b0;
    endtask

    task automatic send(input logic [3:0] word);
        for (int bit_index = 3; bit_index >= 0; bit_index--)
            cycle(word[bit_index], 1'b0);
    endtask

    // tst_din is left to wander in the load phase, where it must be ignored
    task automatic apply(input int edges);
        repeat (edges) cycle(draw(2), 1'b1);
    endtask

    task automatic send_part(input logic [3:0] word, input int bits);
        for (int bit_index = bits - 1; bit_index >= 0; bit_index--)
            cycle(word[bit_index], 1'b0);
    endtask

    task automatic reset_pulse(input real width);
        tst_rst_n = 1'b0;
        #1 check("reset asserted");
        #(width - 1) tst_rst_n = 1'b1;
    endtask

    // a reset that starts after a delay while the tester goes on
    // An odd delay and an even width, in eighths of a period, keep both of its edges off
    // the clock edges, the input changes and the checks.
    task automatic reset_later(input int delay_eighths, input int width_eighths);
        fork
            begin
                #(period * delay_eighths / 8) reset_pulse(period * width_eighths / 8);
            end
        join_none
    endtask

    // every word after every word
    task automatic every_word();
        for (int old_word = 0; old_word < 16; old_word++)
            for (int new_word = 0; new_word < 16; new_word++) begin
                send(old_word[3:0]);
                apply(3);
                send(new_word[3:0]);
                apply(4);
            end
    endtask

    // strobe steps at the tester's rate, one a rising edge after the word's own edge
    task automatic strobe_rate(input logic [3:0] word, input int edges, input real step_period);
        real start;
        int  expected;
        period = step_period;
        send(word);
        cycle(1'b0, 1'b1);

        start        = $realtime;
        change_count = 0;
        apply(edges - 1);

        expected = (word[1:0] == 2'b01) ? 0 : edges - 1;
        checks = checks + 1;
        if (change_count != expected) begin
            errors = errors + 1;
            if (errors <= 20)
                $display("strobe word %b at %0.1f ns: %0d sink changes in %0d edges, expected %0d",
                         word, step_period, change_count, edges - 1, expected);
        end else begin
            for (int step = 0; step < expected; step++) begin
                checks = checks + 1;
                if (change_times[step] - (start + step_period / 2 + step * step_period) > 0.001 ||
                    change_times[step] - (start + step_period / 2 + step * step_period) < -0.001) begin
                    errors = errors + 1;
                    if (errors <= 20)
                        $display("strobe word %b at %0.1f ns: step %0d at %0.3f ns, expected at its rising edge %0.3f ns",
                                 word, step_period, step, change_times[step],
                                 start + step_period / 2 + step * step_period);
                end
            end
        end
        cycle(1'b0, 1'b0);
        period = 100.0;
    endtask

    // resets at chosen points
    task automatic resets();
        // under reset, clock and data running
        tst_rst_n = 1'b0;
        send(4'b1011);
        apply(3);
        tst_rst_n = 1'b1;

        // in the middle of a shift, then the rest of that shift and a full word
        send(4'b1011);
        apply(1);
        cycle(1'b0, 1'b0);
        cycle(1'b1, 1'b0);
        reset_later(3, 2);
        cycle(1'b1, 1'b0);
        cycle(1'b1, 1'b0);
        apply(2);
        send(4'b1010);
        apply(2);

        // across a rising edge in the middle of a shift
        send(4'b0011);
        apply(1);
        cycle(1'b1, 1'b0);
        reset_later(1, 6);
        cycle(1'b1, 1'b0);
        cycle(1'b0, 1'b0);
        apply(1);

        // in the load phase, released with tst_load still high
        send(4'b1011);
        apply(1);
        reset_later(5, 2);
        apply(3);
        send(4'b1001);
        apply(1);

        // during strobing, at 4 mA and at 10 uA
        send(4'b1111);
        apply(2);
        reset_later(1, 2);
        apply(3);
        send(4'b0110);
        apply(3);
        reset_later(7, 2);
        apply(3);
        send(4'b0100);
        apply(4);

        // released while tst_load is high, before the word's edge
        send(4'b1011);
        tst_load  = 1'b1;
        tst_rst_n = 1'b0;
        #(period / 8) check("reset before load");
        #(period / 8) tst_rst_n = 1'b1;
        apply(2);
    endtask

    // random words, strobe lengths, rates and resets
    // A drawn reset may outlast a short word, so the pause after it is long enough to
    // end the reset before the next word, whose period may differ, begins.
    task automatic random_traffic(input int count);
        int word;
        int edges;
        int pause;
        for (int k = 0; k < count; k++) begin
            pause = 2;
            word  = draw(16);
            edges = 1 + draw(6);
            case (draw(3))
                0:       period = 100.0;
                1:       period = 370.0;
                default: period = 1000.0;
            endcase
            if (draw(5) == 0) begin
                resets_drawn = resets_drawn + 1;
                pause = 7;
                reset_later(1 + 2 * (draw(20)), 2 + 2 * (draw(8)));
            end
            // a short shift now and then keeps bits of the word before
            if (draw(4) == 0)
                send_part(word[3:0], 1 + draw(3));
            else
                send(word[3:0]);
            apply(edges);
            #(period * pause);
        end
        period = 100.0;
    endtask

    initial begin
        tst_rst_n = 1'b0;
        #(period / 8) check("power-up reset");
        #(period / 8) tst_rst_n = 1'b1;
        cycle(1'b0, 1'b0);

        every_word();

        for (int level = 0; level < 4; level++) begin
            strobe_rate({2'b01, level[1:0]}, 9, 100.0);
            strobe_rate({2'b11, level[1:0]}, 6, 250.0);
            strobe_rate({2'b01, level[1:0]}, 5, 1000.0);
            strobe_rate({2'b11, level[1:0]}, 8, 2300.0);
        end

        resets();
        random_traffic(400);

        $display("random resets = %0d", resets_drawn);
        $display("checks = %0d", checks);
        $display("errors = %0d", errors);
        $finish;
    end

endmodule
