// ============================================================================
// piatem_dsp.sv : gated datapath, NCF, sinc2 window and divider
// ============================================================================

`timescale 1ns/1ps

module piatem_dsp #(
    parameter int COEFF_Q8 = 256
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [44:0] y,

    output logic        analog_on,
    output logic        cal,
    output logic        hold_rings,
    output logic        done,
    output logic [11:0] code,

    output logic [7:0]  cal_idle,
    output logic [7:0]  cal_loaded
);

    // ------------------------------------------------------------------------
    // Schedule
    // ------------------------------------------------------------------------
    // Cycle 0 is the first cycle out of reset, with aen already asserted.
    // The counts are registered once, so those seen in cycle n belong to the
    // analog clock interval that ended at the start of cycle n - 1.
    localparam int HOLD_FIRST    = 16;
    localparam int CAL_FIRST     = 32;
    localparam int WAIT_END      = 48;
    localparam int IDLE_FIRST    = 18;
    localparam int LOADED_FIRST  = 34;
    localparam int LOADED_LAST   = 49;
    localparam int PRIME         = 50;
    localparam int WINDOW_FIRST  = 51;
    localparam int WINDOW_LAST   = 178;
    localparam int ANALOG_LAST   = 177;
    localparam int DIVIDE_LOAD   = 179;
    localparam int DIVIDE_LAST   = 195;
    localparam int FINISH        = 196;

    // ring mean of 2 to 6 counts a cycle over 128 cycles
    localparam int TOTAL_MIN     = 256;
    localparam int TOTAL_MAX     = 768;

    localparam logic signed [11:0] COEFF = 12'(COEFF_Q8);

    function automatic logic [3:0] popcount(input logic [14:0] bits);
        popcount = '0;
        for (int i = 0; i < 15; i++)
            popcount = popcount + 4'(bits[i]);
    endfunction

    logic [7:0]         cycle;
    logic [7:0]         next_cycle;
    logic [3:0]         count_a;
    logic [3:0]         count_b;
    logic [3:0]         count_dco;
    logic [3:0]         dco_previous;

    logic               in_window;
    logic [6:0]         window_index;
    logic [6:0]         weight;
    logic signed [5:0]  difference_rings;
    logic signed [5:0]  difference_dco;
    logic signed [19:0] sample;

    logic signed [31:0] sum_d;
    logic [15:0]        sum_nb;
    logic [10:0]        total_a;
    logic [10:0]        total_b;

    logic [31:0]        magnitude;
    logic [32:0]        dividend;
    logic [16:0]        remainder;
    logic [16:0]        shifted;
    logic [15:0]        quotient;
    logic               negative;
    logic               overflow;
    logic               fault;
    logic [16:0]        rounded;
    logic [12:0]        code_raised;

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------
    assign next_cycle = cycle + 8'd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle      <= 8'd0;
            analog_on  <= 1'b1;
            hold_rings <= 1'b0;
            cal        <= 1'b0;
        end else if (!done) begin
            cycle      <= next_cycle;
            analog_on  <= (next_cycle <= ANALOG_LAST);
            hold_rings <= (next_cycle >= HOLD_FIRST) && (next_cycle < WAIT_END);
            cal        <= (next_cycle >= CAL_FIRST) && (next_cycle < WAIT_END);
        end
    end

    // ------------------------------------------------------------------------
    // Counts
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count_a   <= 4'd0;
            count_b   <= 4'd0;
            count_dco <= 4'd0;
        end else begin
            count_a   <= popcount(y[14:0]);
            count_b   <= popcount(y[29:15]);
            count_dco <= popcount(y[44:30]);
        end
    end

    // ------------------------------------------------------------------------
    // DCO gain calibration counts
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cal_idle   <= 8'd0;
            cal_loaded <= 8'd0;
        end else if (cycle >= IDLE_FIRST && cycle < LOADED_FIRST) begin
            cal_idle   <= cal_idle + 8'(count_dco);
        end else if (cycle >= LOADED_FIRST && cycle <= LOADED_LAST) begin
            cal_loaded <= cal_loaded + 8'(count_dco);
        end
    end

    // ------------------------------------------------------------------------
    // Noise-cancellation filter
    // ------------------------------------------------------------------------
    // Ring A's error bits speed the DCO, so the DCO's first difference is
    // added with a positive coefficient.
    assign difference_rings = $signed({2'b00, count_a}) - $signed({2'b00, count_b});
    assign difference_dco   = $signed({2'b00, count_dco}) - $signed({2'b00, dco_previous});
    assign sample           = (20'(difference_rings) <<< 8) + 20'(COEFF) * 20'(difference_dco);

    // ------------------------------------------------------------------------
    // Triangular window
    // ------------------------------------------------------------------------
    assign in_window    = (cycle >= WINDOW_FIRST) && (cycle <= WINDOW_LAST);
    assign window_index = 7'(cycle - 8'(WINDOW_FIRST));
    assign weight       = window_index[6] ? 7'(7'd0 - window_index) : window_index + 7'd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dco_previous <= 4'd0;
            sum_d        <= '0;
            sum_nb       <= '0;
            total_a      <= '0;
            total_b      <= '0;
        end else begin
            if (cycle >= PRIME && cycle <= WINDOW_LAST)
                dco_previous <= count_dco;

            if (in_window) begin
                sum_d   <= sum_d + 32'(sample) * 32'($signed({1'b0, weight}));
                sum_nb  <= sum_nb + 16'(count_b) * 16'(weight);
                total_a <= total_a + 11'(count_a);
                total_b <= total_b + 11'(count_b);
            end
        end
    end

    // ------------------------------------------------------------------------
    // Restoring divider
    // ------------------------------------------------------------------------
    // The divider forms floor(48 |D| / NB), one fractional bit more than the
    // code needs, and rounds it afterwards. 48 = 2 * 6144 / 256 because D
    // carries the Q8 scale of c. A quotient of 16 bits or more is flagged as
    // overflow before the first step, so the upper half of the dividend is
    // always below NB.
    assign magnitude = sum_d[31] ? 32'(-sum_d) : 32'(sum_d);
    assign dividend  = 33'(magnitude) * 33'd48;
    assign shifted   = {remainder[15:0], quotient[15]};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            remainder <= '0;
            quotient  <= '0;
            negative  <= 1'b0;
            overflow  <= 1'b0;
        end else if (cycle == DIVIDE_LOAD) begin
            remainder <= dividend[32:16];
            quotient  <= dividend[15:0];
            negative  <= sum_d[31];
            overflow  <= dividend >= {1'b0, sum_nb, 16'd0};
        end else if (cycle > DIVIDE_LOAD && cycle <= DIVIDE_LAST) begin
            if (shifted >= {1'b0, sum_nb}) begin
                remainder <= shifted - {1'b0, sum_nb};
                quotient  <= {quotient[14:0], 1'b1};
            end else begin
                remainder <= shifted;
                quotient  <= {quotient[14:0], 1'b0};
            end
        end
    end

    // ------------------------------------------------------------------------
    // Code
    // ------------------------------------------------------------------------
    // A dead ring or a missing bias reads as the hottest code, so the chip's
    // foldback trips instead of seeing a cool die.
    assign fault = (sum_nb == 16'd0)
                 || (total_a < TOTAL_MIN) || (total_a > TOTAL_MAX)
                 || (total_b < TOTAL_MIN) || (total_b > TOTAL_MAX);

    assign rounded     = (17'(quotient) + 17'd1) >> 1;
    assign code_raised = 13'd2048 + 13'(rounded);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code <= 12'd0;
            done <= 1'b0;
        end else if (cycle == FINISH) begin
            done <= 1'b1;
            if (fault)
                code <= 12'd4095;
            else if (negative)
                code <= (overflow || rounded > 17'd2047) ? 12'd4095 : code_raised[11:0];
            else
                code <= (overflow || rounded > 17'd2048) ? 12'd0 : 12'(17'd2048 - rounded);
        end
    end

endmodule
