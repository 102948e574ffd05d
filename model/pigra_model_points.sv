// ----------------------------------------------------------------------------
// pigra_model_points.sv : settled model output at listed points
// ----------------------------------------------------------------------------
// Reads +points=FILE (lines "code temp_c vdda iload") and prints one line
// "vout CODE TEMP VDDA ILOAD VALUE" for each, once the model has settled.

`timescale 1ns / 1ps

module pigra_model_points;

  localparam real SETTLE_TAUS = 40.0;

  logic       en;
  logic [2:0] trim;
  real        temp_c;
  real        vdda;
  real        iload;
  real        vout;

  pigra_model model (
    .en     (en),
    .trim   (trim),
    .temp_c (temp_c),
    .vdda   (vdda),
    .iload  (iload),
    .vout   (vout)
  );

  logic [8*256-1:0] points_file;
  int               file;
  int               matched;
  int               code;
  int               count;
  real              point_temp;
  real              point_vdda;
  real              point_iload;

  initial begin
    en     = 1'b0;
    trim   = 3'b100;
    temp_c = 27.0;
    vdda   = 3.3;
    iload  = 0.0;
    count  = 0;
    if (!$value$plusargs("points=%s", points_file))
      $fatal(1, "pigra_model_points: no +points=FILE");
    file = $fopen(points_file, "r");
    if (file == 0)
      $fatal(1, "pigra_model_points: cannot open %0s", points_file);

    // ---- One point at a time, from the last settled state ----
    #1;
    en = 1'b1;
    while (!$feof(file)) begin
      matched = $fscanf(file, "%d %f %f %f\n", code, point_temp, point_vdda, point_iload);
      if (matched == 4) begin
        if (code < 0 || code > 7)
          $fatal(1, "pigra_model_points: code %0d out of range", code);
        trim   = code[2:0];
        temp_c = point_temp;
        vdda   = point_vdda;
        iload  = point_iload;
        #(SETTLE_TAUS * model.tau * 1e9);
        $display("vout %0d %.3f %.4f %.6e %.9f", code, temp_c, vdda, iload, vout);
        count = count + 1;
      end else if (matched != -1)
        $fatal(1, "pigra_model_points: unreadable line in %0s", points_file);
    end
    $fclose(file);
    if (count == 0)
      $fatal(1, "pigra_model_points: no points in %0s", points_file);
    $finish;
  end

endmodule
