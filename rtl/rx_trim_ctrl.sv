// Offset trim controller
`timescale 1ns / 1ps

module rx_trim_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    input  logic [9:0] fuse_code,
    input  logic       fuse_valid,
    output logic [9:0] code,
    output logic       sense,
    output logic       done
);

    typedef enum logic [1:0] {
        IDLE,
        SIGN,
        SEARCH
    } state_t;

    state_t     state;
    logic [3:0] bit_index;
    logic [9:0] search_code;
    logic [2:0] start_pipe;
    logic       start_edge;

    // Synchronise start and find its rising edge. The pipe resets high, so a
    // start already high when reset ends is not taken as an edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            start_pipe <= 3'b111;
        else
            start_pipe <= {start_pipe[1:0], start};
    end

    assign start_edge = start_pipe[1] & ~start_pipe[2];

    // Run the search
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            bit_index   <= 4'd0;
            search_code <= 10'd0;
            sense       <= 1'b0;
            done        <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (start_edge) begin
                        state       <= SIGN;
                        search_code <= 10'd0;
                        sense       <= 1'b1;
                        done        <= 1'b0;
                    end
                end

                // Take the sign at zero magnitude and try the MSB
                SIGN: begin
                    search_code[9] <= cmp;
                    search_code[8] <= 1'b1;
                    bit_index      <= 4'd8;
                    state          <= SEARCH;
                end

                // Drop the trial bit if the output crossed zero, then try the next
                SEARCH: begin
                    if (cmp != search_code[9])
                        search_code[bit_index] <= 1'b0;
                    if (bit_index == 4'd0) begin
                        state <= IDLE;
                        sense <= 1'b0;
                        done  <= 1'b1;
                    end else begin
                        search_code[bit_index - 4'd1] <= 1'b1;
                        bit_index <= bit_index - 4'd1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // Select the fused code until the first trim
    always_comb begin
        if (sense || done)
            code = search_code;
        else if (fuse_valid)
            code = fuse_code;
        else
            code = 10'd0;
    end

endmodule
