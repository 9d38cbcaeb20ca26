`timescale 1ns/1ps

module lufba_seq #(
    parameter int HOLD = 16
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic pd,
    output logic fs
);

    localparam int WIDTH = HOLD > 1 ? $clog2(HOLD) : 1;

    // the state is {pd, fs}, so both outputs come straight from flops
    typedef enum logic [1:0] {
        RUN     = 2'b00,
        SETTLE  = 2'b01,
        OFF     = 2'b11
    } state_t;

    state_t           state;
    logic [1:0]       sync;
    logic [WIDTH-1:0] count;

    assign {pd, fs} = state;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync  <= '0;
            state <= OFF;
            count <= '0;
        end else begin
            sync  <= {sync[0], en};
            count <= '0;
            if (sync[1]) begin
                case (state)
                    SETTLE: begin
                        if (count == WIDTH'(HOLD - 1)) begin
                            state <= RUN;
                        end else begin
                            count <= count + 1'b1;
                        end
                    end
                    RUN:     state <= RUN;
                    default: state <= SETTLE;
                endcase
            end else begin
                state <= OFF;
            end
        end
    end

endmodule
