// Single-vector wrapper of cal_sar for ngspice's d_cosim, which maps the most significant
// bit to the first node of each list, so the lists read clk first and lag_on first.
`timescale 1ns/1ps

module cal_sar_cosim (
    input  logic [3:0]  in,
    output logic [20:0] out
);

    logic [14:0] t;
    logic        lag_on, lead_on, half, az, latch, ready;

    cal_sar calibration (
        .clk      (in[3]),
        .rst_n    (in[2]),
        .sel_lead (in[1]),
        .decision (in[0]),
        .lag_on   (lag_on),
        .lead_on  (lead_on),
        .t        (t),
        .half     (half),
        .az       (az),
        .latch    (latch),
        .ready    (ready)
    );

    // trim lines inverted, for the inv_1 drivers of cal_sar_io
    always_comb begin
        out[20] = lag_on;
        out[19] = lead_on;
        for (int k = 0; k < 15; k++) out[18 - k] = ~t[k];
        out[3] = ~half;
        out[2] = az;
        out[1] = latch;
        out[0] = ready;
    end

endmodule
