`timescale 1ns / 1fs

module counter_tb;

    localparam real REF_PERIOD = 62.5;      // 16 MHz
    localparam real COUNT_TIME = 4.0e-6;    // seconds of tank frequency for each count
    localparam real TARGET = 2.442e9;
    localparam int FRAME_BITS = 16;
    localparam int LATENCY = 1045;          // release 2, settling 16, gate 1024, drain 3
    localparam int TIMEOUT = 1200;          // reference cycles to wait for a frame
    localparam int MAX_CASES = 64;
    localparam real WATCHDOG = 5.0e6;       // 5 ms

    logic CLK_REF = 1'b0;
    logic RST_N = 1'b0;
    logic EN = 1'b0;
    logic TEST = 1'b0;
    logic DIV = 1'b0;
    wire SDO;
    wire DONE;

    jacl_counter dut (
        .CLK_REF(CLK_REF),
        .RST_N(RST_N),
        .EN(EN),
        .TEST(TEST),
        .DIV(DIV),
        .SDO(SDO),
        .DONE(DONE)
    );

    // REFERENCE CLOCK
    // The clock stops low, after a whole cycle.
    bit ref_run = 1'b0;
    bit ref_active = 1'b0;
    int ref_edges = 0;

    always begin
        wait (ref_run);
        ref_active = 1'b1;
        while (ref_run) begin
            #(REF_PERIOD / 2) CLK_REF = 1'b1;
            ref_edges++;
            #(REF_PERIOD / 2) CLK_REF = 1'b0;
        end
        ref_active = 1'b0;
    end

    task automatic start_ref();
        ref_run = 1'b1;
        wait (ref_active);
    endtask

    task automatic stop_ref();
        ref_run = 1'b0;
        wait (!ref_active);
    endtask

    // PRESCALER OUTPUT
    // Every edge is placed from the start time rather than from the edge before, so the
    // femtosecond rounding does not build up over a gate.
    real div_period = 16.0 / TARGET * 1.0e9;
    real div_phase = 0.0;
    bit div_run = 1'b0;
    bit div_active = 1'b0;
    integer seed = 7;

    always begin : divider
        real start;
        longint edge_number;
        wait (div_run);
        div_active = 1'b1;
        start = $realtime + div_phase * div_period;
        edge_number = 0;
        while (div_run) begin
            #(start + edge_number * div_period / 2.0 - $realtime) DIV = ~DIV;
            edge_number++;
        end
        DIV = 1'b0;
        div_active = 1'b0;
    end

    task automatic start_div(input real frequency);
        div_period = 16.0 / frequency * 1.0e9;
        div_phase = $dist_uniform(seed, 0, 999) / 1000.0;
        div_run = 1'b1;
        wait (div_active);
    endtask

    task automatic stop_div();
        div_run = 1'b0;
        wait (!div_active);
    endtask

    // FRAME MONITOR
    int frames = 0;
    int done_edge = 0;
    realtime done_rise = 0;
    realtime done_fall = 0;

    always @(posedge DONE) begin
        frames++;
        done_edge = ref_edges;
        done_rise = $realtime;
    end

    always @(negedge DONE) done_fall = $realtime;

    // CHECKS
    int checks = 0;
    int failures = 0;
    int cases = 0;
    real max_error = 0.0;

    task automatic check(input string name, input bit passed, input string detail);
        checks++;
        if (!passed) failures++;
        $display("check %s %s %s", name, passed ? "pass" : "fail", detail);
    endtask

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // MEASUREMENT
    // Call right after the input that releases the reset. SDO is taken on the falling
    // edges of CLK_REF, half a cycle after the counter shifts it.
    task automatic measure(input string label, input real frequency);
        int release_edge;
        int frames_before;
        int value;
        int bits;
        int waited;
        real expected;
        real error;

        release_edge = ref_edges;
        frames_before = frames;
        expected = frequency * COUNT_TIME;
        value = 0;
        bits = 0;

        for (waited = 0; waited < TIMEOUT && !DONE; waited++) @(negedge CLK_REF);
        cases++;
        if (!DONE) begin
            $display("case %s %.6e none %.3f none", label, frequency, expected);
            check({label, "_frame"}, 1'b0, $sformatf("no DONE within %0d cycles", TIMEOUT));
        end else begin
            while (DONE && bits <= FRAME_BITS) begin
                value = (value << 1) | SDO;
                bits++;
                @(negedge CLK_REF);
            end

            error = magnitude(value - expected);
            if (error > max_error) max_error = error;
            $display("case %s %.6e %0d %.3f %.3f", label, frequency, value, expected, error);
            check({label, "_count"}, error <= 1.0, $sformatf("error %.3f", error));
            check({label, "_bits"}, bits == FRAME_BITS, $sformatf("%0d bits", bits));
            check({label, "_done"}, !DONE && magnitude(done_fall - done_rise - FRAME_BITS * REF_PERIOD) < 1.0e-3,
                  $sformatf("DONE high %.3f ns", done_fall - done_rise));
            check({label, "_latency"}, done_edge - release_edge == LATENCY,
                  $sformatf("%0d edges", done_edge - release_edge));
            check({label, "_frames"}, frames == frames_before + 1,
                  $sformatf("%0d frames", frames - frames_before));
        end
    endtask

    task automatic wait_cycles(input int count);
        repeat (count) @(posedge CLK_REF);
        #(REF_PERIOD / 5);
    endtask

    // FREQUENCY LIST
    string labels[$];
    real frequencies[$];

    task automatic read_list(output bit ok);
        string path;
        string line;
        string label;
        real frequency;
        int file;
        int lines;
        bit bad;

        ok = 1'b0;
        bad = 1'b0;
        file = 0;
        if (!$value$plusargs("frequencies=%s", path)) begin
            $display("error no +frequencies=FILE");
        end else begin
            file = $fopen(path, "r");
            if (file == 0) $display("error cannot open %s", path);
        end

        if (file != 0) begin
            for (lines = 0; lines < MAX_CASES && !bad && !$feof(file); lines++) begin
                if ($fgets(line, file) != 0 && line.len() > 0 && line[0] != "#" && line != "\n") begin
                    if ($sscanf(line, "%s %f", label, frequency) != 2 || frequency <= 0.0) begin
                        $display("error bad line in %s: %s", path, line);
                        bad = 1'b1;
                    end else begin
                        labels.push_back(label);
                        frequencies.push_back(frequency);
                    end
                end
            end
            $fclose(file);
            ok = !bad && labels.size() > 0;
            if (!bad && !ok) $display("error no frequencies in %s", path);
        end
    endtask

    // SEQUENCE
    initial begin
        bit ok;
        int frames_before;

        read_list(ok);
        if (!ok) $finish(0);

        RST_N = 1'b1;
        EN = 1'b1;
        start_ref();

        // Frequency list
        foreach (frequencies[index]) begin
            start_div(frequencies[index]);
            wait_cycles(4);
            TEST = 1'b1;
            measure(labels[index], frequencies[index]);
            wait_cycles(4);
            TEST = 1'b0;
            stop_div();
        end

        // CLK_REF stopped while TEST toggles
        start_div(TARGET);
        wait_cycles(4);
        TEST = 1'b1;
        measure("ref_stopped_before", TARGET);
        stop_ref();
        #500 TEST = 1'b0;
        #500 TEST = 1'b1;
        #500 TEST = 1'b0;
        #500 TEST = 1'b1;
        stop_div();
        start_div(2.51e9);
        #1000 start_ref();
        measure("ref_stopped_after", 2.51e9);
        TEST = 1'b0;
        stop_div();

        // TEST before EN, DIV from EN
        EN = 1'b0;
        wait_cycles(4);
        TEST = 1'b1;
        frames_before = frames;
        wait_cycles(TIMEOUT);
        check("test_before_en_idle", frames == frames_before && !DONE,
              $sformatf("%0d frames", frames - frames_before));
        EN = 1'b1;
        start_div(TARGET);
        measure("test_before_en", TARGET);
        TEST = 1'b0;

        // RST_N low in the gate
        wait_cycles(4);
        TEST = 1'b1;
        wait_cycles(2 + 16 + 512);
        RST_N = 1'b0;
        wait_cycles(3);
        stop_div();
        start_div(2.36e9);
        RST_N = 1'b1;
        measure("rst_n_in_gate", 2.36e9);
        TEST = 1'b0;

        // TEST low in the gate
        wait_cycles(4);
        TEST = 1'b1;
        wait_cycles(2 + 16 + 700);
        TEST = 1'b0;
        wait_cycles(3);
        stop_div();
        start_div(2.60e9);
        TEST = 1'b1;
        measure("test_in_gate", 2.60e9);
        TEST = 1'b0;
        stop_div();

        // SUMMARY
        $display("cases = %0d", cases);
        $display("checks = %0d", checks);
        $display("max_error = %.3f", max_error);
        $display("failures = %0d", failures);
        $finish(0);
    end

    initial begin
        #(WATCHDOG);
        $display("error watchdog at %.0f ns", $realtime);
        $finish(0);
    end

endmodule
