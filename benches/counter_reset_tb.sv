`timescale 1ns / 1ps

module counter_reset_case #(
    parameter bit START_STOPPED = 1'b0,    // first reset with both clocks stopped
    parameter NAME = "running"
) (
    input real frequency,
    input bit go,
    output bit finished,
    output int samples,
    output int unknown,
    output int frames
);

    localparam real REF_PERIOD = 62.5;
    localparam real COUNT_TIME = 4.0e-6;
    localparam int FRAME_BITS = 16;
    localparam int TIMEOUT = 1200;
    localparam real GRID = 1.0;
    localparam real ARM_DELAY = 20.0;      // reset path through the cells at unit delay

    logic CLK_REF = 1'b0;
    logic RST_N = 1'b1;
    logic EN = 1'b1;
    logic TEST = 1'b1;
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

    // CLOCKS
    bit ref_run = 1'b0;
    bit ref_active = 1'b0;
    bit div_run = 1'b0;
    bit div_active = 1'b0;

    always begin
        wait (ref_run);
        ref_active = 1'b1;
        while (ref_run) begin
            #(REF_PERIOD / 2) CLK_REF = 1'b1;
            #(REF_PERIOD / 2) CLK_REF = 1'b0;
        end
        ref_active = 1'b0;
    end

    always begin : divider
        real start;
        real period;
        longint edge_number;
        wait (div_run);
        div_active = 1'b1;
        period = 16.0 / frequency * 1.0e9;
        start = $realtime + 0.37 * period;
        edge_number = 0;
        while (div_run) begin
            #(start + edge_number * period / 2.0 - $realtime) DIV = ~DIV;
            edge_number++;
        end
        DIV = 1'b0;
        div_active = 1'b0;
    end

    task automatic start_clocks();
        ref_run = 1'b1;
        div_run = 1'b1;
        wait (ref_active && div_active);
    endtask

    task automatic stop_clocks();
        ref_run = 1'b0;
        div_run = 1'b0;
        wait (!ref_active && !div_active);
    endtask

    // OUTPUT CHECK
    bit armed = 1'b0;

    // Compared bit by bit, because Icarus 13 takes $isunknown as true for known values in an if.
    function automatic bit known(input logic value);
        return value === 1'b0 || value === 1'b1;
    endfunction

    task automatic sample();
        samples++;
        if (!known(SDO) || !known(DONE)) begin
            if (unknown < 10) $display("unknown %s SDO=%b DONE=%b at %.3f ns", NAME, SDO, DONE, $realtime);
            unknown++;
        end
    endtask

    always @(SDO or DONE) if (armed) sample();

    always begin
        #(GRID);
        if (armed) sample();
    end

    // MEASUREMENT
    task automatic read_frame();
        int value;
        int bits;
        int waited;

        value = 0;
        bits = 0;
        for (waited = 0; waited < TIMEOUT && DONE !== 1'b1; waited++) @(negedge CLK_REF);
        if (DONE !== 1'b1) begin
            $display("frame %s none %.3f", NAME, frequency * COUNT_TIME);
        end else begin
            while (DONE === 1'b1 && bits <= FRAME_BITS) begin
                value = (value << 1) | SDO;
                bits++;
                @(negedge CLK_REF);
            end
            frames++;
            $display("frame %s %0d %0d %.3f", NAME, bits, value, frequency * COUNT_TIME);
        end
    endtask

    task automatic wait_cycles(input int count);
        repeat (count) @(posedge CLK_REF);
        #(REF_PERIOD / 5);
    endtask

    // SEQUENCE
    initial begin
        samples = 0;
        unknown = 0;
        frames = 0;
        finished = 1'b0;
        wait (go);
        if (!START_STOPPED) start_clocks();

        #1 $display("start %s SDO=%b DONE=%b", NAME, SDO, DONE);

        // First reset
        #299 RST_N = 1'b0;
        #(ARM_DELAY) armed = 1'b1;
        #600 RST_N = 1'b1;
        if (START_STOPPED) #400 start_clocks();
        read_frame();

        // RST_N in the gate, clocks running
        TEST = 1'b0;
        wait_cycles(4);
        TEST = 1'b1;
        wait_cycles(2 + 16 + 512);
        RST_N = 1'b0;
        wait_cycles(3);
        RST_N = 1'b1;
        read_frame();

        // Reset in the gate, clocks stopped
        TEST = 1'b0;
        wait_cycles(4);
        TEST = 1'b1;
        wait_cycles(2 + 16 + 300);
        stop_clocks();
        #500 TEST = 1'b0;
        #500 RST_N = 1'b0;
        #500 EN = 1'b0;
        #500 RST_N = 1'b1;
        #500 EN = 1'b1;
        #500 TEST = 1'b1;
        #500 start_clocks();
        read_frame();

        // Off, clocks stopped
        wait_cycles(8);
        stop_clocks();
        #500 TEST = 1'b0;
        #500 EN = 1'b0;
        #500 RST_N = 1'b0;
        #500 armed = 1'b0;

        $display("unknown %s samples %0d unknown %0d", NAME, samples, unknown);
        finished = 1'b1;
    end

endmodule


module counter_reset_tb;

    localparam real WATCHDOG = 2.0e6;      // 2 ms

    real frequency = 2.442e9;
    bit go = 1'b0;
    bit finished[2];
    int samples[2];
    int unknown[2];
    int frames[2];

    counter_reset_case #(.START_STOPPED(1'b0), .NAME("running")) running (
        .frequency(frequency), .go(go), .finished(finished[0]),
        .samples(samples[0]), .unknown(unknown[0]), .frames(frames[0])
    );

    counter_reset_case #(.START_STOPPED(1'b1), .NAME("stopped")) stopped (
        .frequency(frequency), .go(go), .finished(finished[1]),
        .samples(samples[1]), .unknown(unknown[1]), .frames(frames[1])
    );

    initial begin
        if (!$value$plusargs("frequency=%f", frequency) || frequency <= 0.0) begin
            $display("error no +frequency=HZ");
            $finish(0);
        end
        go = 1'b1;
        wait (finished[0] && finished[1]);
        $display("samples = %0d", samples[0] + samples[1]);
        $display("frames = %0d", frames[0] + frames[1]);
        $display("unknown_outputs = %0d", unknown[0] + unknown[1]);
        $finish(0);
    end

    initial begin
        #(WATCHDOG);
        $display("error watchdog at %.0f ns", $realtime);
        $finish(0);
    end

endmodule
