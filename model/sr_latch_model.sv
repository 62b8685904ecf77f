// NAND latch on the comparator's active-low outputs
`timescale 1ns / 1ps

module sr_latch_model (
    input  logic inp,
    input  logic inn,
    output logic q,
    output logic qb
);

    initial begin
        q = 1'b0;
        qb = 1'b1;
    end

    // Both inputs low give q = qb = 1. Released from there, the NAND pair races, and the
    // model settles it towards q, the side that a late decision reads.
    always @(inp or inn) begin
        if (!inp && !inn) begin
            q = 1'b1;
            qb = 1'b1;
        end else if (!inp) begin
            q = 1'b1;
            qb = 1'b0;
        end else if (!inn) begin
            q = 1'b0;
            qb = 1'b1;
        end else if (q && qb) begin
            qb = 1'b0;
        end
    end

endmodule
