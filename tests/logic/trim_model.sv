// ----------------------------------------------------------------------------
// trim_model.sv  reference model of the bank and the search
// ----------------------------------------------------------------------------

package trim_model;

  // ------------------------------------------------------------------ bank
  localparam real R0_OHM = 12.05e3;
  localparam real R1_OHM = 58.4e3;

  // Bit b switches in a branch of R1 * 2^(6-b), so each code step adds one
  // conductance of 64 R1.
  function automatic real bank_siemens(real code);
    return 1.0 / R0_OHM + code / (64.0 * R1_OHM);
  endfunction

  // REXT that the bank matches at a fractional code
  function automatic real rext_at(real code);
    return 1.0 / bank_siemens(code);
  endfunction

  // V(REXT) above VREF, so the bank resistance is below REXT
  function automatic logic comparator(int code, real rext_ohm);
    return bank_siemens(code) > 1.0 / rext_ohm;
  endfunction

  // ------------------------------------------------------------------ search
  // Highest code whose bank is not below REXT, found by a scan of every code
  // rather than by a second successive approximation.
  function automatic int expected_code(real rext_ohm);
    int result = 0;
    for (int code = 0; code < 128; code++)
      if (!comparator(code, rext_ohm)) result = code;
    return result;
  endfunction

  // Code on the bank at the strobe of bit b: the result's bits above b, and b set
  function automatic int trial_code(int result, int bit_index);
    return (result & ~((1 << (bit_index + 1)) - 1)) | (1 << bit_index);
  endfunction

endpackage
