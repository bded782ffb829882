// Functions shared by the model testbenches, included inside a module.

// VCM FROM THE PARAMETER FILE
function automatic real parameter_vcm(input string path);
  int file;
  string line, name;
  real value;
  file = $fopen(path, "r");
  if (file == 0) $fatal(1, "cannot open %s", path);
  while ($fgets(line, file) > 0) begin
    if ($sscanf(line, "%s %f", name, value) == 2 && name == "vcm") begin
      $fclose(file);
      return value;
    end
  end
  $fclose(file);
  $fatal(1, "no vcm in %s", path);
  return 0.0;
endfunction

// TRIM CODES FROM +tos= AND +tmsb=, MIDDLE CODES BY DEFAULT
task automatic trim_plusargs(output logic [5:0] tos, output logic [3:0] tmsb);
  int tos_code, tmsb_code;
  if (!$value$plusargs("tos=%d", tos_code)) tos_code = 32;
  if (!$value$plusargs("tmsb=%d", tmsb_code)) tmsb_code = 8;
  if (tos_code < 0 || tos_code > 63) $fatal(1, "tos=%0d outside 0..63", tos_code);
  if (tmsb_code < 0 || tmsb_code > 15) $fatal(1, "tmsb=%0d outside 0..15", tmsb_code);
  tos = tos_code;
  tmsb = tmsb_code;
endtask
