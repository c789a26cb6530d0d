// VCO amplitude search

module amp_cal (
    input  logic       clk,
    input  logic       en,
    input  logic       cmp,
    output logic [3:0] tail,
    output logic       done
);

    logic       en_meta, en_sync;
    logic [3:0] code;
    logic [2:0] step;

    // Synchronise enable; EN low clears at once
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= 1'b1;
            en_sync <= en_meta;
        end
    end

    // Search: one idle period at 1000, then one bit a period from the MSB
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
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
