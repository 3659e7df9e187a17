// Test-mode frequency counter that gates the prescaled tank clock over 1024 reference cycles.
module jacl_counter #(
    parameter int SETTLE_CYCLES = 16,   // prescaler settling, 1 us at 16 MHz
    parameter int GATE_CYCLES = 1024,   // 64 us, 250 kHz of tank frequency a count
    parameter int COUNT_BITS = 16
) (
    input  logic CLK_REF,
    input  logic RST_N,
    input  logic EN,
    input  logic TEST,
    input  logic DIV,
    output logic SDO,
    output logic DONE
);

    localparam int TIMER_BITS = $clog2(GATE_CYCLES);

    typedef enum logic [2:0] {
        SETTLE,
        GATE,
        DRAIN,
        SHIFT,
        IDLE
    } state_t;

    // RESET
    // Held while the part is off or out of test mode, and released on CLK_REF, so that the
    // settling wait always starts from a clean release even when CLK_REF was stopped.
    logic clear_n;
    logic [1:0] release_sync;
    logic reset_n;

    assign clear_n = RST_N & EN & TEST;

    always_ff @(posedge CLK_REF or negedge clear_n) begin
        if (!clear_n) release_sync <= '0;
        else release_sync <= {release_sync[0], 1'b1};
    end

    assign reset_n = release_sync[1];

    // REFERENCE DOMAIN
    state_t state;
    logic [TIMER_BITS-1:0] timer;
    logic gate;
    logic [1:0] busy_sync;
    logic [1:0] gate_sync;
    logic [COUNT_BITS-1:0] count;
    logic [COUNT_BITS-1:0] frame;

    always_ff @(posedge CLK_REF or negedge reset_n) begin
        if (!reset_n) begin
            state <= SETTLE;
            timer <= '0;
            gate <= 1'b0;
            frame <= '0;
            DONE <= 1'b0;
        end else begin
            case (state)
                SETTLE: begin
                    if (timer == TIMER_BITS'(SETTLE_CYCLES - 1)) begin
                        state <= GATE;
                        timer <= '0;
                        gate <= 1'b1;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end
                GATE: begin
                    if (timer == TIMER_BITS'(GATE_CYCLES - 1)) begin
                        state <= DRAIN;
                        timer <= '0;
                        gate <= 1'b0;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end
                // The count is taken only once the DIV side has let go of its gate, so
                // every bit is still when it crosses.
                DRAIN: begin
                    if (!busy_sync[1]) begin
                        state <= SHIFT;
                        frame <= count;
                        DONE <= 1'b1;
                    end
                end
                SHIFT: begin
                    frame <= frame << 1;
                    if (timer == TIMER_BITS'(COUNT_BITS - 1)) begin
                        state <= IDLE;
                        DONE <= 1'b0;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end
                default: ;
            endcase
        end
    end

    always_ff @(posedge CLK_REF or negedge reset_n) begin
        if (!reset_n) busy_sync <= '0;
        else busy_sync <= {busy_sync[0], gate_sync[1]};
    end

    assign SDO = frame[COUNT_BITS-1];

    // DIV DOMAIN
    // The gate is low whenever reset_n is released, so the release needs no DIV edge.
    always_ff @(posedge DIV or negedge reset_n) begin
        if (!reset_n) begin
            gate_sync <= '0;
            count <= '0;
        end else begin
            gate_sync <= {gate_sync[0], gate};
            if (gate_sync[1]) count <= count + 1'b1;
        end
    end

endmodule
