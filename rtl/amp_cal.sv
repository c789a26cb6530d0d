// VCO amplitude search

module amp_cal #(
    parameter int WAKE_PERIODS = 14
) (
    input  logic       clk,
    input  logic       en,
    input  logic       pd,
    input  logic       cmp,
    output logic [3:0] tail,
    output logic       done
);

    // The two edges of the PD synchroniser are the first two of the wake-up count, so a
    // WAKE_PERIODS below 2 acts as 2.
    localparam int SYNC_EDGES = 2;
    localparam int COUNT_EDGES = WAKE_PERIODS > SYNC_EDGES ? WAKE_PERIODS - SYNC_EDGES : 0;
    localparam int COUNT_WIDTH = $clog2(COUNT_EDGES + 2);

    // The wake-up state starts awake in simulation, as the benches start from a settled operating
    // point with PD low. Synthesis drops these values. Silicon that powers up with PD low reaches
    // the same state within WAKE_PERIODS clock periods, because the count saturates from any value.
    logic                   awake_meta = 1'b1;
    logic                   awake = 1'b1;
    logic [COUNT_WIDTH-1:0] wake_count = COUNT_WIDTH'(COUNT_EDGES);

    logic       gate_open, search_clk;
    logic       ready, run;
    logic       en_meta, en_sync;
    logic [3:0] code;
    logic [2:0] step;

    // Synchronise the release of PD; PD high clears at once
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            awake_meta <= 1'b0;
            awake <= 1'b0;
        end else begin
            awake_meta <= 1'b1;
            awake <= awake_meta;
        end
    end

    // Gate the clock
    // The latch is transparent while clk is low, so the enable reaches the AND gate only between
    // clock pulses and the gated clock cannot glitch.
    always_latch
        if (!clk)
            gate_open <= awake;

    assign search_clk = clk & gate_open;

    // Count the rest of the wake-up time
    always_ff @(posedge search_clk or posedge pd) begin
        if (pd)
            wake_count <= '0;
        else if (!ready)
            wake_count <= wake_count + 1'b1;
    end

    assign ready = wake_count >= COUNT_WIDTH'(COUNT_EDGES);
    assign run = en & ~pd;

    // Synchronise enable once awake; EN low or PD high clears at once
    always_ff @(posedge search_clk or negedge run) begin
        if (!run) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= ready;
            en_sync <= en_meta;
        end
    end

    // Search: one idle period at 1000, then one bit a period from the MSB
    always_ff @(posedge search_clk or negedge run) begin
        if (!run) begin
            code <= 4'b1000;
            step <= 3'd0;
            done <= 1'b0;
        end else if (en_sync && !done) begin
            step <= step + 3'd1;
            if (step != 3'd0) begin
                // Clear the bit under test when the swing is above the threshold
                if (cmp)
                    code[3'd4 - step] <= 1'b0;
                if (step == 3'd4)
                    done <= 1'b1;
                else
                    code[3'd3 - step] <= 1'b1;
            end
        end
    end

    assign tail = en_sync ? code : 4'b0000;

endmodule
