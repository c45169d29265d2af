// Offset trim controller
`timescale 1ns / 1ps

module rx_trim_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    input  logic       gain_low,
    input  logic [9:0] fuse_code,
    input  logic [9:0] fuse_code_low,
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
    logic       trim_low;
    logic       trimmed_high;
    logic       trimmed_low;
    logic [9:0] trimmed_code_high;
    logic [9:0] trimmed_code_low;
    logic [9:0] final_code;

    // Synchronise start and find its rising edge. The pipe resets high, so a
    // start already high when reset ends is not taken as an edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            start_pipe <= 3'b111;
        else
            start_pipe <= {start_pipe[1:0], start};
    end

    assign start_edge = start_pipe[1] & ~start_pipe[2];

    // Take the last decision into the code kept for the range
    assign final_code = {search_code[9:1], search_code[0] & (cmp == search_code[9])};

    // Run the search
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state             <= IDLE;
            bit_index         <= 4'd0;
            search_code       <= 10'd0;
            sense             <= 1'b0;
            done              <= 1'b0;
            trim_low          <= 1'b0;
            trimmed_high      <= 1'b0;
            trimmed_low       <= 1'b0;
            trimmed_code_high <= 10'd0;
            trimmed_code_low  <= 10'd0;
        end else begin
            case (state)
                // Latch the range for the whole trim. gain_low needs no synchroniser,
                // because the tester sets it before start, whose edge is seen two
                // clocks later.
                IDLE: begin
                    if (start_edge) begin
                        state       <= SIGN;
                        search_code <= 10'd0;
                        sense       <= 1'b1;
                        done        <= 1'b0;
                        trim_low    <= gain_low;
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
                        if (trim_low) begin
                            trimmed_low      <= 1'b1;
                            trimmed_code_low <= final_code;
                        end else begin
                            trimmed_high      <= 1'b1;
                            trimmed_code_high <= final_code;
                        end
                    end else begin
                        search_code[bit_index - 4'd1] <= 1'b1;
                        bit_index <= bit_index - 4'd1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // Select the code of the range on gain_low
    // gain_low reaches the pins through this logic alone, because the clock
    // runs only at test. A change of gain_low during a trim leaves the search
    // in its latched range and the search code on the pins. Once sense falls,
    // the pins follow gain_low again.
    always_comb begin
        if (sense)
            code = search_code;
        else if (gain_low && trimmed_low)
            code = trimmed_code_low;
        else if (gain_low && fuse_valid)
            code = fuse_code_low;
        else if (!gain_low && trimmed_high)
            code = trimmed_code_high;
        else if (!gain_low && fuse_valid)
            code = fuse_code;
        else
            code = 10'd0;
    end

endmodule
