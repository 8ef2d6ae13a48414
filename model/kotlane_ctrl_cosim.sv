// kotlane_ctrl on one input and one output vector, for ngspice d_cosim through vlnggen.
module kotlane_ctrl_cosim #(parameter [7:0] CTRL_INIT = 8'h01) (input [20:0] din, output [13:0] dout);

  kotlane_ctrl #(.CTRL_INIT(CTRL_INIT)) u_ctrl (
    .clk_ctl    (din[0]),
    .rst_n      (din[1]),
    .early      (din[2]),
    .late       (din[3]),
    .order_ok   (din[4]),
    .vc_low     (din[5]),
    .vc_high    (din[6]),
    .vc_in_low  (din[7]),
    .vc_in_high (din[8]),
    .cfg_clk    (din[9]),
    .cfg_we     (din[10]),
    .cfg_addr   (din[12:11]),
    .cfg_wdata  (din[20:13]),
    .band       (dout[1:0]),
    .park       (dout[2]),
    .pd_en      (dout[3]),
    .lock       (dout[4]),
    .fail       (dout[5]),
    .cfg_rdata  (dout[13:6])
  );

endmodule
