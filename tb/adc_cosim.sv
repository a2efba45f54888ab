`timescale 1ps/1ps
// ngspice d_cosim wrapper: one input vector, one output vector (ngspice maps the first node to the MSB).
// din = {clk, rst_n, dp[7:1], dm[7:1], flash[7:1]}; coefficients from coeffs.hex in the run folder.

module adc_cosim (
    input  logic [22:0] din,
    output logic [6:0]  dout
);
    logic [15:0] table_words [16];
    logic [255:0] coeffs;

    initial begin
        $readmemh("coeffs.hex", table_words);
        for (int j = 0; j < 16; j++)
            if ($isunknown(table_words[j])) $fatal(1, "coeffs.hex: coefficient %0d missing", j);
    end

    always_comb
        for (int j = 0; j < 16; j++) coeffs[16*j +: 16] = table_words[j];

    adc_correct correct (
        .clk(din[22]), .rst_n(din[21]),
        .dp(din[20:14]), .dm(din[13:7]), .flash(din[6:0]),
        .coeffs(coeffs), .dout(dout)
    );
endmodule
