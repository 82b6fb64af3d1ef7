// ----------------------------------------------------------------------------
// hunvox_run.sv    Stand-alone run of the real-number model
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module hunvox_run;

  hunvox_model core ();

  real stimulus [];

  task automatic read_stimulus(input [8*512:1] path);
    integer fd, count, k;
    real sample;
    fd = $fopen(path, "r");
    if (fd == 0) core.fail("cannot open the stimulus file");
    if ($fscanf(fd, "%d", count) != 1 || count < 1) core.fail("stimulus count");
    stimulus = new[count];
    for (k = 0; k < count; k++) begin
      if ($fscanf(fd, "%f", sample) != 1) core.fail("stimulus sample");
      stimulus[k] = sample;
    end
    $fclose(fd);
  endtask

  // Period m serves slot m mod 4, as on the chip after reset. Each row gives
  // the four OTA outputs at the period's end and the rectified sample of the
  // slot served in the period before.
  // +only=K serves slot K alone, for runs that follow one channel
  initial begin : run
    reg [8*512:1] params_path, stimulus_path, out_path;
    integer out, m, slot, only;
    real y1, y2, y3, y4, rect;
    core.clear_state();
    if (!$value$plusargs("params=%s", params_path)) core.fail("no +params");
    if (!$value$plusargs("stimulus=%s", stimulus_path)) core.fail("no +stimulus");
    if (!$value$plusargs("out=%s", out_path)) core.fail("no +out");
    if (!$value$plusargs("only=%d", only)) only = -1;
    core.read_params(params_path);
    read_stimulus(stimulus_path);
    out = $fopen(out_path, "w");
    if (out == 0) core.fail("cannot open the output file");

    for (m = 0; m < stimulus.size(); m++) begin
      slot = m % 4;
      if (only >= 0 && slot != only) continue;
      core.serve(slot, stimulus[m], y1, y2, y3, y4);
      core.rectify(y4, rect);
      $fdisplay(out, "%0d %0d %.9e %.9e %.9e %.9e %.9e", m, slot, y1, y2, y3, y4, rect);
    end
    $fclose(out);
    $finish(0);
  end

endmodule
