// Register port: driver settings, control, status and the override path into the loops.
module regs (
  input  logic       clk_i,
  input  logic       rst_ni,

  input  logic [3:0] addr_i,
  input  logic [7:0] wdata_i,
  input  logic       we_i,
  output logic [7:0] rdata_o,

  // LOOP VALUES
  input  logic [3:0] pu_code_i,
  input  logic [3:0] pd_code_i,
  input  logic [6:0] phase_code1_i,
  input  logic [6:0] phase_code2_i,
  input  logic [6:0] phase_code3_i,
  input  logic [6:0] delay_full_i,
  input  logic [6:0] delay_half_i,
  input  logic [4:0] gate_full_i,
  input  logic [4:0] gate_half_i,
  input  logic [2:0] align_full_i,
  input  logic [2:0] align_half_i,
  input  logic       zq_error_i,
  input  logic       duty_error_i,
  input  logic       read_error_i,
  input  logic [7:0] status_i,                    // low byte of status

  // OVERRIDES
  output logic       zq_ovr_we_o,
  output logic [3:0] ovr_pu_o,
  output logic [3:0] ovr_pd_o,
  output logic       duty_ovr_we_o,
  output logic [6:0] ovr_code1_o,
  output logic [6:0] ovr_code2_o,
  output logic [6:0] ovr_code3_o,
  output logic       read_ovr_we_o,
  output logic       ovr_half_o,
  output logic [6:0] ovr_delay_o,
  output logic [4:0] ovr_gate_o,
  output logic [2:0] ovr_align_o,

  // DRIVER AND CONTROL
  output logic [8:0] legs_pu_o,
  output logic [8:0] legs_pd_o,
  output logic       deemph_o,
  output logic       start_o,                     // one clock after a write of control.start
  output logic       override_o
);

  // MAP
  localparam logic [3:0] AddrZqCode     = 4'h0;
  localparam logic [3:0] AddrPhaseCode1 = 4'h1;
  localparam logic [3:0] AddrPhaseCode2 = 4'h2;
  localparam logic [3:0] AddrPhaseCode3 = 4'h3;
  localparam logic [3:0] AddrDelayFull  = 4'h4;
  localparam logic [3:0] AddrGateFull   = 4'h5;
  localparam logic [3:0] AddrDelayHalf  = 4'h6;
  localparam logic [3:0] AddrGateHalf   = 4'h7;
  localparam logic [3:0] AddrLegsPu     = 4'h8;
  localparam logic [3:0] AddrLegsPd     = 4'h9;
  localparam logic [3:0] AddrLegsHigh   = 4'hA;
  localparam logic [3:0] AddrDeemph     = 4'hB;
  localparam logic [3:0] AddrStatus     = 4'hC;
  localparam logic [3:0] AddrErrors     = 4'hD;
  localparam logic [3:0] AddrControl    = 4'hE;

  localparam logic [8:0] LegsReset = 9'b0_0001_1111;   // five 240 ohm legs, 48 ohm

  logic [8:0] legs_pu_q, legs_pd_q;
  logic       deemph_q;
  logic       override_q;
  logic       start_q;
  logic       write_override;

  // DRIVER SETTINGS AND CONTROL
  always_ff @(posedge clk_i or negedge rst_ni)
    if (!rst_ni) begin
      legs_pu_q  <= LegsReset;
      legs_pd_q  <= LegsReset;
      deemph_q   <= 1'b0;
      override_q <= 1'b0;
      start_q    <= 1'b0;
    end else begin
      start_q <= we_i && addr_i == AddrControl && wdata_i[0];
      if (we_i) begin
        case (addr_i)
          AddrLegsPu:   legs_pu_q[7:0] <= wdata_i;
          AddrLegsPd:   legs_pd_q[7:0] <= wdata_i;
          AddrLegsHigh: begin
            legs_pu_q[8] <= wdata_i[0];
            legs_pd_q[8] <= wdata_i[1];
          end
          AddrDeemph:   deemph_q <= wdata_i[0];
          AddrControl:  override_q <= wdata_i[1];
          default: ;
        endcase
      end
    end

  assign legs_pu_o  = legs_pu_q;
  assign legs_pd_o  = legs_pd_q;
  assign deemph_o   = deemph_q;
  assign start_o    = start_q;
  assign override_o = override_q;

  // OVERRIDE WRITES
  // A loop loads all of its codes at once, so the codes that are not addressed are passed back
  // unchanged. The loop takes the value on the edge of the write.
  assign write_override = we_i && override_q;

  assign zq_ovr_we_o = write_override && addr_i == AddrZqCode;
  assign ovr_pu_o    = wdata_i[3:0];
  assign ovr_pd_o    = wdata_i[7:4];

  assign duty_ovr_we_o = write_override && (addr_i == AddrPhaseCode1 || addr_i == AddrPhaseCode2
                                            || addr_i == AddrPhaseCode3);
  assign ovr_code1_o   = addr_i == AddrPhaseCode1 ? wdata_i[6:0] : phase_code1_i;
  assign ovr_code2_o   = addr_i == AddrPhaseCode2 ? wdata_i[6:0] : phase_code2_i;
  assign ovr_code3_o   = addr_i == AddrPhaseCode3 ? wdata_i[6:0] : phase_code3_i;

  assign read_ovr_we_o = write_override && addr_i[3:2] == 2'b01;
  assign ovr_half_o    = addr_i[1];
  assign ovr_delay_o   = !addr_i[0] ? wdata_i[6:0] : addr_i[1] ? delay_half_i : delay_full_i;
  assign ovr_gate_o    = addr_i[0] ? wdata_i[4:0] : addr_i[1] ? gate_half_i : gate_full_i;
  assign ovr_align_o   = addr_i[0] ? wdata_i[7:5] : addr_i[1] ? align_half_i : align_full_i;

  // READ BACK
  logic [7:0] readback [16];

  assign readback[AddrZqCode]     = {pd_code_i, pu_code_i};
  assign readback[AddrPhaseCode1] = {phase_code1_i[6], phase_code1_i};
  assign readback[AddrPhaseCode2] = {phase_code2_i[6], phase_code2_i};
  assign readback[AddrPhaseCode3] = {phase_code3_i[6], phase_code3_i};
  assign readback[AddrDelayFull]  = {1'b0, delay_full_i};
  assign readback[AddrGateFull]   = {align_full_i, gate_full_i};
  assign readback[AddrDelayHalf]  = {1'b0, delay_half_i};
  assign readback[AddrGateHalf]   = {align_half_i, gate_half_i};
  assign readback[AddrLegsPu]     = legs_pu_q[7:0];
  assign readback[AddrLegsPd]     = legs_pd_q[7:0];
  assign readback[AddrLegsHigh]   = {6'b0, legs_pd_q[8], legs_pu_q[8]};
  assign readback[AddrDeemph]     = {7'b0, deemph_q};
  assign readback[AddrStatus]     = status_i;
  assign readback[AddrErrors]     = {5'b0, read_error_i, duty_error_i, zq_error_i};
  assign readback[AddrControl]    = {6'b0, override_q, 1'b0};
  assign readback[4'hF]           = 8'h00;

  assign rdata_o = readback[addr_i];

endmodule
