`timescale 1ps/1ps
// Digital correction of the pipeline: y = sum_j w_j * x_j, DOUT = sat(round(y) + 64).
// Regressors: x_0 = 1, x_k+ = [d_k = +1], x_k- = -[d_k = -1], x_F = flash - 3.5.
// Coefficients are Q7.9 two's complement in output LSB, packed w_0, w_1+..w_7+, w_1-..w_7-, w_F.

module adc_correct (
    input  logic          clk,
    input  logic          rst_n,
    input  logic [7:1]    dp,
    input  logic [7:1]    dm,
    input  logic [7:1]    flash,
    input  logic [255:0]  coeffs,
    output logic [6:0]    dout
);

    localparam int ACC_W = 24;
    localparam int FRAC = 9;

    // odd stages and the flash's partners are captured on the edge after their hold phase
    logic [7:1] dp_odd, dm_odd;
    logic [7:1] dp_even_n, dm_even_n, dp_even, dm_even;
    logic [7:1] flash_n, flash_r;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dp_odd <= '0;
            dm_odd <= '0;
        end else begin
            dp_odd <= dp;
            dm_odd <= dm;
        end
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dp_even_n <= '0;
            dm_even_n <= '0;
            flash_n <= 7'b0001111;
        end else begin
            dp_even_n <= dp;
            dm_even_n <= dm;
            flash_n <= flash;
        end
    end

    // retime the falling-edge captures
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dp_even <= '0;
            dm_even <= '0;
            flash_r <= 7'b0001111;
        end else begin
            dp_even <= dp_even_n;
            dm_even <= dm_even_n;
            flash_r <= flash_n;
        end
    end

    // alignment: stage k waits DELAY[k] more cycles so that all belong to one sample
    function automatic int delay_of(input int k);
        case (k)
            1: return 4;
            2, 3: return 3;
            4, 5: return 2;
            default: return 1;
        endcase
    endfunction

    logic [7:1] dp_aligned, dm_aligned;

    for (genvar k = 1; k <= 7; k++) begin : g_align
        localparam int D = delay_of(k);
        logic [D-1:0] p_line, m_line;
        logic p_in, m_in;

        assign p_in = (k % 2 == 1) ? dp_odd[k] : dp_even[k];
        assign m_in = (k % 2 == 1) ? dm_odd[k] : dm_even[k];

        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n) begin
                p_line <= '0;
                m_line <= '0;
            end else if (D == 1) begin
                p_line <= p_in;
                m_line <= m_in;
            end else begin
                p_line <= {p_line[D-2:0], p_in};
                m_line <= {m_line[D-2:0], m_in};
            end
        end

        assign dp_aligned[k] = p_line[D-1];
        assign dm_aligned[k] = m_line[D-1];
    end

    // weighted sum
    logic signed [15:0] w [16];
    for (genvar j = 0; j < 16; j++) begin : g_unpack
        assign w[j] = coeffs[16*j +: 16];
    end

    logic [2:0] flash_count;
    always_comb begin
        flash_count = '0;
        for (int i = 1; i <= 7; i++)
            flash_count = flash_count + 3'(flash_r[i]);
    end

    logic signed [ACC_W-1:0] sum, sum_sat;
    logic signed [ACC_W-1:0] flash_term;
    logic signed [4:0] flash_x2;

    always_comb begin
        // x_F = (2 * count - 7) / 2: multiply by the odd integer, then halve with rounding
        flash_x2 = 5'(2 * flash_count) - 5'sd7;
        flash_term = (ACC_W'(w[15]) * ACC_W'(flash_x2) + ACC_W'(1)) >>> 1;
        sum = ACC_W'(w[0]) + flash_term;
        for (int k = 1; k <= 7; k++) begin
            if (dp_aligned[k]) sum = sum + ACC_W'(w[k]);
            if (dm_aligned[k]) sum = sum - ACC_W'(w[7 + k]);
        end
    end

    // Q8.9: an eighth integer bit, then saturation, so that full scale never wraps
    localparam logic signed [ACC_W-1:0] Q89_MAX = (ACC_W'(1) <<< (8 + FRAC)) - 1;
    localparam logic signed [ACC_W-1:0] Q89_MIN = -(ACC_W'(1) <<< (8 + FRAC));

    always_comb begin
        if (sum > Q89_MAX) sum_sat = Q89_MAX;
        else if (sum < Q89_MIN) sum_sat = Q89_MIN;
        else sum_sat = sum;
    end

    logic signed [ACC_W-1:0] rounded, code;
    always_comb begin
        rounded = (sum_sat + (ACC_W'(1) <<< (FRAC - 1))) >>> FRAC;
        code = rounded + 64;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) dout <= 7'd64;
        else if (code < 0) dout <= 7'd0;
        else if (code > 127) dout <= 7'd127;
        else dout <= code[6:0];
    end

endmodule
