// ------------------------------------------------------------------------------
// caylock_reasons.sv    CAL_FAIL reason codes
// ------------------------------------------------------------------------------
package caylock_reasons;

    localparam logic [2:0] REASON_NONE    = 3'd0;
    localparam logic [2:0] REASON_RANGE   = 3'd1;  // no band reaches the target
    localparam logic [2:0] REASON_TIMEOUT = 3'd2;  // acquisition timeout
    localparam logic [2:0] REASON_GAIN    = 3'd3;  // trim gain out of range
    localparam logic [2:0] REASON_NO_FB   = 3'd4;  // FB absent

endpackage
