// ============================================================================
// balpfm_model.sv: real-number model of the converter channel
// ============================================================================

`timescale 1ns / 1ps

module balpfm_model #(
  // integration node
  parameter real C_BASE       = 335.0e-15,   // F, total on integ at code 0
  parameter real C_BIT0       = 4.9e-15,     // F, trim bits
  parameter real C_BIT1       = 9.8e-15,
  parameter real C_BIT2       = 19.6e-15,
  parameter real C_BIT3       = 39.3e-15,
  parameter real C_BIT4       = 78.6e-15,
  parameter real Q_SWITCH     = 0.0,         // C a count, switches and offset
  parameter real Q_SWITCH_CAL = 0.0,         // C a count, through the replica path
  parameter real V_OFFSET     = 0.0,         // V, comparator, on top of vth

  // one-shot and comparator
  parameter real T_DELAY      = 11.0e-9,     // s, crossing to hold
  parameter real T_HOLD       = 60.0e-9,     // s, hold high for one pulse

  // direct injection and park nodes
  parameter real C_PD         = 2.0e-12,     // F, photodiode
  parameter real C_PC         = 2.0e-12,     // F, calibration park node
  parameter real VT_DI        = 31.0e-3,     // V, slope from 20 nA to 200 nA
  parameter real VT_DI1       = 37.0e-3,     // V, 200 nA to 1 uA
  parameter real VT_DI2       = 45.0e-3,     // V, 1 uA to 3 uA
  parameter real VT_DI3       = 55.0e-3,     // V, above 3 uA
  parameter real VT_RDI       = 31.0e-3,     // V, replica injection NMOS, same pieces
  parameter real VT_RDI1      = 37.0e-3,
  parameter real VT_RDI2      = 45.0e-3,
  parameter real VT_RDI3      = 55.0e-3,

  // calibration mirror
  parameter real MIRROR_RATIO = 0.1,

  // noise estimates
  parameter integer NOISE     = 0,
  parameter integer NOISE_PARTS = 7,         // shot 1, reset kT/C 2, comparator 4
  parameter integer SEED      = 1,
  parameter real TEMP_K       = 300.15,
  parameter real V_COMP_NOISE = 0.0          // V rms at the comparator input, a trip
) (
  input  real        pd,
  input  real        iref,
  input  real        vrst,
  input  real        vth,
  input  logic       gap,
  input  logic       blank,
  input  logic       clr,
  input  logic       cal,
  input  logic       init,
  input  logic [4:0] trim,
  output logic [4:0] count
);

  localparam real Q_ELECTRON = 1.602176634e-19;
  localparam real K_BOLTZMANN = 1.380649e-23;
  localparam real NEVER = 1.0e30;

  // --------------------------------------------------------------------------
  // State: integ, the charge parked on each input node, the one-shot
  // --------------------------------------------------------------------------
  real    v_integ;          // V
  real    q_pd;             // C parked on the photodiode (pd pulled low)
  real    q_pc;             // C parked on the calibration park node
  real    c_integ;          // F at the present code
  real    t_last;           // s, time the state refers to
  real    t_fire;           // s, one-shot due to fire, NEVER if not armed
  real    t_release;        // s, end of the pulse in progress, NEVER if none
  real    v_trip;           // V, threshold of this crossing, noise included
  logic   armed;
  logic   pulse;
  logic [4:0] code;
  integer seed;
  integer noise_mask;       // sources on, set from NOISE and NOISE_PARTS, may be changed by a bench

  // inputs as they stood since t_last; the event loop wakes after a change
  real    pd_was, iref_was;
  logic   gap_was, cal_was, init_was;

  function automatic real now_s();
    return $realtime * 1.0e-9;
  endfunction

  function automatic real gauss();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  function automatic real bit_c(input integer k);
    case (k)
      0: return C_BIT0;
      1: return C_BIT1;
      2: return C_BIT2;
      3: return C_BIT3;
      default: return C_BIT4;
    endcase
  endfunction

  function automatic real capacitance(input logic [4:0] c);
    real total;
    total = C_BASE;
    for (int k = 0; k < 5; k++)
      if (c[k]) total += bit_c(k);
    return total;
  endfunction

  // --------------------------------------------------------------------------
  // Input path: which source feeds integ and which node parks it
  // --------------------------------------------------------------------------
  function automatic real source_current();
    return cal_was ? MIRROR_RATIO * iref_was : pd_was;
  endfunction

  function automatic logic held();
    return gap_was || init_was || pulse;
  endfunction

  // --------------------------------------------------------------------------
  // Injection NMOS: source voltage against current, exponential in pieces
  // --------------------------------------------------------------------------
  // Each piece k carries i = J_k exp((u - U_k) / VT_k), with u the source
  // level below the gate counted from the 20 nA point. One slope alone would
  // fit weak inversion and overstate the burst after a gap about twofold.
  localparam real J_0 = 20.0e-9;
  localparam real J_1 = 200.0e-9;
  localparam real J_2 = 1.0e-6;
  localparam real J_3 = 3.0e-6;

  // path 0 is the photodiode's injection NMOS, path 1 the replica's
  function automatic real piece_vt(input integer path, input integer k);
    if (path != 0)
      case (k)
        0: return VT_RDI;
        1: return VT_RDI1;
        2: return VT_RDI2;
        default: return VT_RDI3;
      endcase
    case (k)
      0: return VT_DI;
      1: return VT_DI1;
      2: return VT_DI2;
      default: return VT_DI3;
    endcase
  endfunction

  function automatic real piece_j(input integer k);
    case (k)
      0: return J_0;
      1: return J_1;
      2: return J_2;
      default: return J_3;
    endcase
  endfunction

  // Slopes and edges of both paths, tabled once, because the return below
  // is evaluated several times for each crossing.
  real edge_u [0:7];
  real slope  [0:7];
  real rest_i, rest_u;
  integer rest_path;

  task automatic find_edges();
    for (int path = 0; path < 2; path++) begin
      edge_u[4 * path] = 0.0;
      for (int n = 0; n < 4; n++)
        slope[4 * path + n] = piece_vt(path, n);
      for (int n = 1; n < 4; n++)
        edge_u[4 * path + n] = edge_u[4 * path + n - 1]
                             + slope[4 * path + n - 1] * $ln(piece_j(n) / piece_j(n - 1));
    end
    rest_i    = -1.0;
    rest_path = -1;
  endtask

  function automatic integer piece_of(input integer path, input real u);
    for (int k = 3; k > 0; k--)
      if (u >= edge_u[4 * path + k]) return k;
    return 0;
  endfunction

  // source level that carries current i, kept for the last current asked
  function automatic real level_of(input integer path, input real i);
    integer k;
    if (i == rest_i && path == rest_path) return rest_u;
    k = 0;
    for (int n = 1; n < 4; n++)
      if (i >= piece_j(n)) k = n;
    rest_i    = i;
    rest_path = path;
    rest_u    = edge_u[4 * path + k] + slope[4 * path + k] * $ln(i / piece_j(k));
    return rest_u;
  endfunction

  // --------------------------------------------------------------------------
  // Return of parked charge q through the injection NMOS under a source
  // current I: C du/dt = I - i(u), u = level_of(I) + q / C. Inside a piece,
  // y = exp(-(u - U_k) / VT_k) relaxes as y - J_k / I = (y0 - J_k / I)
  // exp(-t / tau), tau = C VT_k / I, so the return is exponential in each
  // piece and is carried from piece to piece in closed form.
  // --------------------------------------------------------------------------
  // Parked charge after t. The injection current at t is left in
  // i_path_was, since Icarus gives functions no output arguments.
  real i_path_was;

  function automatic real return_after(input integer path, input real q0, input real i_src,
                                       input real c_node, input real t);
    real u, u_rest, left, vt, tau, a, y0, y, t_edge, q;
    integer k;
    i_path_was = i_src;
    if (i_src <= 0.0 || q0 <= 0.0) return q0 > 0.0 ? q0 : 0.0;
    u_rest = level_of(path, i_src);
    u      = u_rest + q0 / c_node;
    left   = t;
    k      = piece_of(path, u);
    forever begin
      vt  = slope[4 * path + k];
      tau = c_node * vt / i_src;
      a   = piece_j(k) / i_src;
      y0  = $exp(-(u - edge_u[4 * path + k]) / vt);
      if (k > 0 && a > 1.0) begin
        // rest lies below this piece: time to its lower edge, where y = 1
        t_edge = tau * $ln((y0 - a) / (1.0 - a));
        if (t_edge < left) begin
          left -= t_edge;
          u     = edge_u[4 * path + k];
          k     = k - 1;
          continue;
        end
      end
      y = a + (y0 - a) * $exp(-left / tau);
      u = edge_u[4 * path + k] - vt * $ln(y);
      break;
    end
    q      = u > u_rest ? (u - u_rest) * c_node : 0.0;
    i_path_was = q > 0.0 ? piece_j(k) / y : i_src;
    return q;
  endfunction

  function automatic real parked_after(input integer path, input real q0, input real i_src,
                                       input real c_node, input real t);
    return return_after(path, q0, i_src, c_node, t);
  endfunction

  // charge into integ over t while the path is open
  function automatic real delivered(input integer path, input real q0, input real i_src,
                                    input real c_node, input real t);
    return i_src * t + q0 - parked_after(path, q0, i_src, c_node, t);
  endfunction

  function automatic integer park_path();
    return cal_was ? 1 : 0;
  endfunction

  function automatic real park_c();
    return cal_was ? C_PC : C_PD;
  endfunction

  function automatic real park_q();
    return cal_was ? q_pc : q_pd;
  endfunction

  // --------------------------------------------------------------------------
  // Time to the threshold from the present state. The delivered charge rises
  // with time and its slope, the injection current, only falls as the parked
  // charge drains, so Newton's method from t = 0 approaches the root from
  // below without overshoot. It stops at 0.1 ps.
  // --------------------------------------------------------------------------
  function automatic real time_to_trip();
    real i_src, need, q0, c_node, t, q, step;
    integer path;
    i_src = source_current();
    need  = c_integ * (v_integ - v_trip);
    if (held() || armed || i_src <= 0.0) return NEVER;
    if (need <= 0.0) return 0.0;
    q0     = park_q();
    c_node = park_c();
    path   = park_path();
    if (q0 <= 0.0) return need / i_src;

    // The root lies between (need - q0) / I, all parked charge returned at
    // once, and need / I, none of it, so Newton starts from the first.
    t = need > q0 ? (need - q0) / i_src : 0.0;
    for (int n = 0; n < 60; n++) begin
      q    = return_after(path, q0, i_src, c_node, t);
      step = (need - (i_src * t + q0 - q)) / i_path_was;
      t   += step;
      if (step < 1.0e-12) break;
    end
    return t;
  endfunction

  // --------------------------------------------------------------------------
  // Carry the state from t_last to t
  // --------------------------------------------------------------------------
  task automatic advance(input real t);
    real dt, i_src, q, charge;
    dt = t - t_last;
    if (dt <= 0.0) return;
    i_src = source_current();

    // input path; init holds integ at vrst and parks the input
    if (held()) begin
      if (cal_was) q_pc += i_src * dt;
      else         q_pd += i_src * dt;
    end else begin
      q      = park_q();
      charge = delivered(park_path(), q, i_src, park_c(), dt);
      if (noise_mask[0] && charge > 0.0)
        charge += gauss() * $sqrt(Q_ELECTRON * charge);
      v_integ -= charge / c_integ;
      if (cal_was) q_pc = parked_after(1, q, i_src, C_PC, dt);
      else         q_pd = parked_after(0, q, i_src, C_PD, dt);
    end
    if (init_was) v_integ = vrst;

    // the path not in use is dumped and its node settles
    if (cal_was) q_pd = 0.0;
    else         q_pc = 0.0;

    t_last = t;
  endtask

  // --------------------------------------------------------------------------
  // Trim: an off plate is held at vrst, so a bit switched in shares that
  // charge with integ, and a bit switched out takes its share away
  // --------------------------------------------------------------------------
  task automatic retrim(input logic [4:0] next);
    real charge, total;
    charge = c_integ * v_integ;
    total  = c_integ;
    for (int k = 0; k < 5; k++) begin
      if (next[k] && !code[k]) begin
        charge += bit_c(k) * vrst;
        total  += bit_c(k);
      end else if (!next[k] && code[k]) begin
        charge -= bit_c(k) * v_integ;
        total  -= bit_c(k);
      end
    end
    code    = next;
    c_integ = total;
    v_integ = charge / total;
  endtask

  function automatic real threshold();
    real v;
    v = vth + V_OFFSET;
    if (noise_mask[2]) v += gauss() * V_COMP_NOISE;
    return v;
  endfunction

  // --------------------------------------------------------------------------
  // Events at the present time: pulse end, one-shot firing, a new crossing
  // --------------------------------------------------------------------------
  task automatic settle_events();
    real t;
    t = now_s();

    if (pulse && t >= t_release - 1.0e-15) begin
      pulse     = 1'b0;
      t_release = NEVER;
    end

    if (init) begin
      armed  = 1'b0;
      t_fire = NEVER;
    end

    // blank holds off a due pulse until it falls
    if (armed && t >= t_fire - 1.0e-15 && !blank && !pulse) begin
      armed     = 1'b0;
      t_fire    = NEVER;
      pulse     = 1'b1;
      t_release = t + T_HOLD;
      v_integ   = vrst + (cal_was ? Q_SWITCH_CAL : Q_SWITCH) / c_integ;
      if (noise_mask[1])
        v_integ += gauss() * $sqrt(K_BOLTZMANN * TEMP_K / c_integ);
      v_trip = threshold();
      if (!clr && count != 5'd31) count = count + 5'd1;
    end

    if (!armed && !pulse && !init && v_integ <= v_trip) begin
      armed  = 1'b1;
      t_fire = t + T_DELAY;
    end

    if (clr) count = 5'd0;
  endtask

  function automatic real next_event_s();
    real t, dt;
    t  = NEVER;
    if (pulse) t = t_release;
    if (armed && !blank && t_fire < t) t = t_fire;
    dt = time_to_trip();
    if (dt < NEVER && now_s() + dt < t) t = now_s() + dt;
    return t;
  endfunction

  task automatic sample_inputs();
    pd_was   = pd;
    iref_was = iref;
    gap_was  = gap;
    cal_was  = cal;
    init_was = init;
  endtask

  // --------------------------------------------------------------------------
  // Event loop: wake at the next internal event or at any input change
  // --------------------------------------------------------------------------
  initial begin
    find_edges();
    seed      = SEED;
    noise_mask = NOISE != 0 ? NOISE_PARTS : 0;
    code      = 5'd0;
    c_integ   = C_BASE;
    q_pd      = 0.0;
    q_pc      = 0.0;
    t_last    = 0.0;
    t_fire    = NEVER;
    t_release = NEVER;
    armed     = 1'b0;
    pulse     = 1'b0;
    v_trip    = 0.0;

    // the counter powers up full
    count     = 5'd31;

    #0;
    sample_inputs();
    v_integ = vrst;
    v_trip  = threshold();
    if (!$isunknown(trim)) retrim(trim);
    forever begin
      real t_next, wait_ns;
      settle_events();
      t_next  = next_event_s();
      wait_ns = (t_next - now_s()) * 1.0e9;
      if (wait_ns < 0.001) wait_ns = 0.001;
      if (wait_ns > 1.0e6) wait_ns = 1.0e6;
      fork
        #(wait_ns);
        @(gap, blank, clr, cal, init, trim, pd, iref, vrst, vth);
      join_any
      disable fork;
      advance(now_s());
      sample_inputs();
      if (trim !== code && !$isunknown(trim)) retrim(trim);
    end
  end

endmodule
