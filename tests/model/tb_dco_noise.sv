`timescale 1ps/1fs

// the DCO model alone at fixed codes; writes every rising edge time of ck to +edges=
module tb_dco_noise;

  logic en = 1'b0;
  logic ck, ckb;
  int   file;
  int   edges = 0;
  int   wanted = 200000;
  string path;

  dco oscillator (.en(en), .band(5'd15), .fine(8'd128), .prop(6'd32), .ck(ck), .ckb(ckb));

  initial begin
    void'($value$plusargs("count=%d", wanted));
    if (!$value$plusargs("edges=%s", path)) $fatal(1, "tb_dco_noise: no +edges=");
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "tb_dco_noise: can't write %s", path);
    #(100.0);
    en = 1'b1;
  end

  always @(posedge ck) begin
    $fwrite(file, "%.4f\n", $realtime);
    edges++;
    if (edges == wanted) begin
      $fclose(file);
      $finish;
    end
  end

endmodule
