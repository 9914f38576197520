// ------------------------------------------------------------------------------
// caylock_addr.sv    register addresses of the host bus
// ------------------------------------------------------------------------------
package caylock_addr;

    localparam logic [3:0] ADDR_CTRL       = 4'h0;  // START, AUTO, ICP_OVR
    localparam logic [3:0] ADDR_N          = 4'h1;  // N written, 16 to 20
    localparam logic [3:0] ADDR_STATUS     = 4'h2;  // LOCKED, LOSS, CAL_FAIL, CLAMP, ERR, BUSY
    localparam logic [3:0] ADDR_STATE      = 4'h3;  // state and reason
    localparam logic [3:0] ADDR_BAND       = 4'h4;
    localparam logic [3:0] ADDR_ICP        = 4'h5;  // code applied; written code for ICP_OVR
    localparam logic [3:0] ADDR_N_APPLIED  = 4'h6;
    localparam logic [3:0] ADDR_C07_LOW    = 4'h7;  // each low byte latches its pair's high bits
    localparam logic [3:0] ADDR_C07_HIGH   = 4'h8;
    localparam logic [3:0] ADDR_C11_LOW    = 4'h9;
    localparam logic [3:0] ADDR_C11_HIGH   = 4'hA;
    localparam logic [3:0] ADDR_COUNT_LOW  = 4'hB;
    localparam logic [3:0] ADDR_COUNT_HIGH = 4'hC;

endpackage
