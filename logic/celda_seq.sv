// CELDA power-up sequencer
module celda_seq #(
    // The bias start-up bench's slowest corner took 1.63 us (ss_hot), and the integrators'
    // OTAs settle under the hold after that, so the drivers wait 64 periods (5.21 us), about
    // three times the slowest start.
    parameter int SETTLE_PERIODS = 64,

    // The drivers need a few nanoseconds to hold both legs low, so four periods (326 ns)
    // keep the bias up well past the mute.
    parameter int STOP_PERIODS = 4
) (
    input  logic en,
    input  logic clk,
    input  logic rst_n,
    output logic bias_en,
    output logic drive_en
);
    typedef enum logic [1:0] {OFF, SETTLE, RUN, STOP} state_t;

    localparam int WIDTH = $clog2(SETTLE_PERIODS > STOP_PERIODS ? SETTLE_PERIODS : STOP_PERIODS);

    logic en_meta, en_sync;
    state_t state;
    logic [WIDTH-1:0] count;

    // synchronise the enable
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= en;
            en_sync <= en_meta;
        end

    // step through power-up and power-down
    // Bias_en and drive_en are registers of their own, so the analog side never sees a
    // decoding glitch.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state <= OFF;
            count <= '0;
            bias_en <= 1'b0;
            drive_en <= 1'b0;
        end else begin
            case (state)
                OFF:
                    if (en_sync) begin
                        state <= SETTLE;
                        count <= '0;
                        bias_en <= 1'b1;
                    end
                SETTLE:
                    if (!en_sync) begin
                        state <= STOP;
                        count <= '0;
                    end else if (count == WIDTH'(SETTLE_PERIODS - 1)) begin
                        state <= RUN;
                        drive_en <= 1'b1;
                    end else
                        count <= count + 1'b1;
                RUN:
                    if (!en_sync) begin
                        state <= STOP;
                        count <= '0;
                        drive_en <= 1'b0;
                    end
                STOP:
                    // An enable that returns restarts the settling count with the bias still up.
                    if (en_sync) begin
                        state <= SETTLE;
                        count <= '0;
                    end else if (count == WIDTH'(STOP_PERIODS - 1)) begin
                        state <= OFF;
                        bias_en <= 1'b0;
                    end else
                        count <= count + 1'b1;
            endcase
        end
endmodule
