// ============================================================================
// sensor_model.sv    real-number model of the sensor's analog core
// ============================================================================

`timescale 1ns / 1ps

module sensor_model (
  input  real        celsius,
  input  real        bias_ua,
  input  logic       enable, high, preamp_on,
  input  logic       top_a, top_b, sample_a, sample_b, connect_a, connect_b, short_bus,
  input  logic [9:0] mid,
  input  logic [8:0] up, down,
  input  logic       strobe,
  output logic       decision,
  output logic       bias_ok
);

  // ---------------------------------------------------------------- nodes
  // Floating nodes of the DAC, then the sources that a closed switch ties
  // them to.
  localparam int TopA    = 0;
  localparam int TopB    = 1;
  localparam int BusA    = 2;
  localparam int BusB    = 3;
  localparam int BottomA = 4;            // bottom_a[i] is BottomA + i
  localparam int BottomB = 14;
  localparam int Vcm     = 24;
  localparam int Sense   = 25;
  localparam int Vmid    = 26;
  localparam int Vrefp   = 27;
  localparam int Vrefn   = 28;
  localparam int Nodes   = 24;
  localparam int All     = 29;

  localparam real Boltzmann = 1.380649e-23;
  localparam real Charge    = 1.602176634e-19;
  localparam real Kelvin    = 273.15;

  // ---------------------------------------------------------------- parameters
  // Capacitances in fF, voltages in V, comparator figures in uV.
  real cap_a [10];
  real cap_b [10];
  real parasitic_a, parasitic_b, plate_coupling, bus_a_cap, bus_b_cap;
  real vcm_v, vmid_v, vrefp_v, vrefn_v;
  real ideality_n0, ideality_alpha, mirror_ratio, vbe_reference_v, vbe_slope;
  real sense_1x_v, sense_16x_v;
  bit  sense_given;
  real comparator_offset_uv, comparator_noise_uv;
  bit  sampling_noise;
  real bias_threshold_na;
  integer seed;

  task automatic fail(input string text);
    $fatal(1, "sensor_model: %s", text);
  endtask

  string given [$];

  task automatic set_parameter(input string name, input real value);
    foreach (given[k]) if (given[k] == name) fail({"parameter given twice: ", name});
    given.push_back(name);
    for (int i = 0; i < 10; i++) begin
      if (name == $sformatf("cap_a_%0d", i)) begin cap_a[i] = value; return; end
      if (name == $sformatf("cap_b_%0d", i)) begin cap_b[i] = value; return; end
    end
    if      (name == "parasitic_a"         ) parasitic_a          = value;
    else if (name == "parasitic_b"         ) parasitic_b          = value;
    else if (name == "plate_coupling"      ) plate_coupling       = value;
    else if (name == "bus_a"               ) bus_a_cap            = value;
    else if (name == "bus_b"               ) bus_b_cap            = value;
    else if (name == "vcm"                 ) vcm_v                = value;
    else if (name == "vmid"                ) vmid_v               = value;
    else if (name == "vrefp"               ) vrefp_v              = value;
    else if (name == "vrefn"               ) vrefn_v              = value;
    else if (name == "ideality_n0"         ) ideality_n0          = value;
    else if (name == "ideality_alpha"      ) ideality_alpha       = value;
    else if (name == "mirror_ratio"        ) mirror_ratio         = value;
    else if (name == "vbe_reference"       ) vbe_reference_v      = value;
    else if (name == "vbe_slope"           ) vbe_slope            = value;
    else if (name == "comparator_offset_uv") comparator_offset_uv = value;
    else if (name == "comparator_noise_uv" ) comparator_noise_uv  = value;
    else if (name == "sampling_noise"      ) sampling_noise       = (value != 0.0);
    else if (name == "bias_threshold_na"   ) bias_threshold_na    = value;
    else if (name == "sense_1x"            ) sense_1x_v           = value;
    else if (name == "sense_16x"           ) sense_16x_v          = value;
    else fail({"unknown parameter ", name});
  endtask

  // ---------------------------------------------------------------- parameter file
  // Every name but the two sense voltages must be given, since a parameter
  // left at zero would still give codes.
  localparam int Required = 38;

  initial begin
    string path, name;
    int    file, count, sense_names;
    real   value;

    if (!$value$plusargs("model_parameters=%s", path)) fail("no +model_parameters=PATH");
    if (!$value$plusargs("model_seed=%d", seed)) seed = 1;

    file = $fopen(path, "r");
    if (file == 0) fail({"cannot open ", path});
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %f\n", name, value);
      if (count == 2) set_parameter(name, value);
      else if (count > 0 || !$feof(file)) fail({"garbled line in ", path});
    end
    $fclose(file);

    // The sensor is taken from the file when both of its voltages are given.
    sense_names = 0;
    foreach (given[k]) if (given[k] == "sense_1x" || given[k] == "sense_16x") sense_names++;
    if (sense_names == 1) fail("sense_1x and sense_16x must be given together");
    sense_given = (sense_names == 2);
    if (given.size() - sense_names != Required)
      fail($sformatf("%0d of %0d parameters in %s", given.size() - sense_names, Required, path));
    if (parasitic_a <= 0.0 || parasitic_b <= 0.0 || bus_a_cap <= 0.0 || bus_b_cap <= 0.0)
      fail("plate and bus parasitics must be positive");
  end

  // ---------------------------------------------------------------- sensor
  // VBE of QS at the die temperature: vbe_reference at 0.5 uA and 27 C, so
  // that dVBE = n(T) (k T / q) ln(mirror_ratio). The 1x current is the pin
  // current.
  function automatic real thermal_voltage(input real temperature);
    return Boltzmann * (temperature + Kelvin) / Charge;
  endfunction

  function automatic real vbe(input real current_ua, input real temperature);
    real n;
    n = ideality_n0 * (1.0 + ideality_alpha * (temperature - 27.0));
    return vbe_reference_v + vbe_slope * (temperature - 27.0)
         + n * thermal_voltage(temperature) * $ln(current_ua / 0.5);
  endfunction

  function automatic real sense_voltage();
    if (!enable || bias_ua <= 0.0) return 0.0;
    if (sense_given) return high ? sense_16x_v : sense_1x_v;
    return vbe(high ? bias_ua * mirror_ratio : bias_ua, celsius);
  endfunction

  assign bias_ok = enable && (1000.0 * bias_ua > bias_threshold_na);

  // ---------------------------------------------------------------- capacitance
  // Every capacitor between two nodes is one edge; the rest go to ground.
  localparam int Edges = 21;

  int  edge_from [Edges];
  int  edge_to   [Edges];
  real edge_cap  [Edges];
  real ground    [Nodes];

  task automatic build_capacitance();
    for (int i = 0; i < 10; i++) begin
      edge_from[i]      = TopA;
      edge_to[i]        = BottomA + i;
      edge_cap[i]       = 1e-15 * cap_a[i];
      edge_from[10 + i] = TopB;
      edge_to[10 + i]   = BottomB + i;
      edge_cap[10 + i]  = 1e-15 * cap_b[i];
    end
    edge_from[20] = TopA;
    edge_to[20]   = TopB;
    edge_cap[20]  = 1e-15 * plate_coupling;
    foreach (ground[i]) ground[i] = 0.0;
    ground[TopA] = 1e-15 * parasitic_a;
    ground[TopB] = 1e-15 * parasitic_b;
    ground[BusA] = 1e-15 * bus_a_cap;
    ground[BusB] = 1e-15 * bus_b_cap;
  endtask

  // ---------------------------------------------------------------- switches
  int  parent  [All];
  real voltage [All];
  bit  driven  [Nodes];
  int  group   [Nodes];

  function automatic int root(input int node);
    while (parent[node] != node) node = parent[node];
    return node;
  endfunction

  // A source is always its own root, so a group is driven when its root is one.
  task automatic tie(input int a, input int b);
    int ra, rb;
    ra = root(a);
    rb = root(b);
    if (ra == rb) return;
    if (ra >= Nodes && rb >= Nodes) begin
      $display("sensor_model: sources %0d and %0d shorted at %t", ra, rb, $realtime);
      return;
    end
    if (rb >= Nodes) parent[ra] = rb;
    else             parent[rb] = ra;
  endtask

  task automatic connect_switches();
    for (int node = 0; node < All; node++) parent[node] = node;
    if (top_a)     tie(TopA, Vcm);
    if (top_b)     tie(TopB, Vcm);
    if (connect_a) tie(BusA, Sense);
    if (connect_b) tie(BusB, Sense);
    if (short_bus) tie(BusA, BusB);
    for (int i = 0; i < 10; i++) begin
      if (sample_a) tie(BottomA + i, BusA);
      if (sample_b) tie(BottomB + i, BusB);
      if (mid[i]) begin
        tie(BottomA + i, Vmid);
        tie(BottomB + i, Vmid);
      end
      if (i < 9 && up[i]) begin
        tie(BottomA + i, Vrefp);
        tie(BottomB + i, Vrefn);
      end
      if (i < 9 && down[i]) begin
        tie(BottomA + i, Vrefn);
        tie(BottomB + i, Vrefp);
      end
    end
  endtask

  // ---------------------------------------------------------------- charge
  real charge [Nodes];

  task automatic take_charges();
    for (int node = 0; node < Nodes; node++) charge[node] = ground[node] * voltage[node];
    for (int e = 0; e < Edges; e++) begin
      real q;
      q = edge_cap[e] * (voltage[edge_from[e]] - voltage[edge_to[e]]);
      charge[edge_from[e]] += q;
      charge[edge_to[e]]   -= q;
    end
  endtask

  // kT/C noise: charge frozen on a group whose last switch opened, with its
  // capacitance to every other node
  function automatic real sampled_noise(input int g, input real temperature);
    real c;
    c = 0.0;
    for (int node = 0; node < Nodes; node++) if (group[node] == g) c += ground[node];
    for (int e = 0; e < Edges; e++)
      if ((group[edge_from[e]] == g) != (group[edge_to[e]] == g)) c += edge_cap[e];
    return $sqrt(Boltzmann * (temperature + Kelvin) * c) * $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // ---------------------------------------------------------------- settle
  // After a switch event every driven node takes its source and every
  // floating group keeps its charge: G v = q, one row a group. Passive CDS
  // and Vcm-based switching are not written out. They follow from this as
  // the controller moves the switches: the tops hold their charge from
  // top_a and top_b opening, and each bit then moves its plate by
  // C_i / (C_total + C_parasitic) times its bottom plate's step.
  real matrix [Nodes][Nodes + 1];

  task automatic settle();
    int  groups;
    bit  newly_floating;
    real pivot, factor;

    take_charges();

    connect_switches();
    voltage[Vcm]   = vcm_v;
    voltage[Sense] = sense_voltage();
    voltage[Vmid]  = vmid_v;
    voltage[Vrefp] = vrefp_v;
    voltage[Vrefn] = vrefn_v;

    // driven nodes and floating groups
    groups = 0;
    for (int node = 0; node < Nodes; node++) group[node] = -1;
    for (int node = 0; node < Nodes; node++) begin
      int r;
      r = root(node);
      if (r >= Nodes) begin
        voltage[node] = voltage[r];
        group[node] = -1;
      end else if (r == node) begin
        group[node] = groups;
        groups++;
      end
    end
    for (int node = 0; node < Nodes; node++) begin
      int r;
      r = root(node);
      if (r < Nodes) group[node] = group[r];
    end

    // one charge equation a floating group
    for (int g = 0; g < groups; g++)
      for (int h = 0; h <= groups; h++) matrix[g][h] = 0.0;
    for (int node = 0; node < Nodes; node++) if (group[node] >= 0) begin
      matrix[group[node]][groups]        += charge[node];
      matrix[group[node]][group[node]]   += ground[node];
    end
    for (int e = 0; e < Edges; e++) begin
      int  from, to;
      real c;
      from = group[edge_from[e]];
      to   = group[edge_to[e]];
      c    = edge_cap[e];
      if (from >= 0) begin
        matrix[from][from] += c;
        if (to < 0) matrix[from][groups] += c * voltage[edge_to[e]];
        else        matrix[from][to]     -= c;
      end
      if (to >= 0) begin
        matrix[to][to] += c;
        if (from < 0) matrix[to][groups] += c * voltage[edge_from[e]];
        else          matrix[to][from]   -= c;
      end
    end

    if (sampling_noise)
      for (int g = 0; g < groups; g++) begin
        newly_floating = 0;
        for (int node = 0; node < Nodes; node++)
          if (group[node] == g && driven[node]) newly_floating = 1;
        if (newly_floating) matrix[g][groups] += sampled_noise(g, celsius);
      end

    // Gauss-Jordan; the matrix is symmetric and positive definite
    for (int g = 0; g < groups; g++) begin
      pivot = matrix[g][g];
      if (pivot <= 0.0) fail($sformatf("floating group %0d has no capacitance", g));
      for (int h = 0; h < groups; h++) if (h != g) begin
        factor = matrix[h][g] / pivot;
        if (factor != 0.0)
          for (int k = g; k <= groups; k++) matrix[h][k] -= factor * matrix[g][k];
      end
    end
    for (int node = 0; node < Nodes; node++) begin
      driven[node] = (group[node] < 0);
      if (!driven[node]) voltage[node] = matrix[group[node]][groups] / matrix[group[node]][group[node]];
    end
  endtask

  // ---------------------------------------------------------------- conversion record
  // Plate difference (A less B) at every strobe of the conversion in
  // progress, without the comparator's offset and noise, and the move of
  // that difference as bit 0 leaves vmid. The first strobe of a conversion
  // is the one with every bit at vmid.
  localparam int Decisions = 10;

  real strobe_difference [Decisions];
  bit  strobe_decision   [Decisions];
  int  strobes;
  real bit0_step;
  bit  bit0_switched;

  function automatic real plate_difference();
    return voltage[TopA] - voltage[TopB];
  endfunction

  // ---------------------------------------------------------------- events
  // Switch signals that move on one clock edge are taken together, 1 ps
  // after the first, so that no passing state of a single edge is solved.
  initial begin
    real previous;
    bit  leaving;

    strobes       = 0;
    bit0_step     = 0.0;
    bit0_switched = 0;
    #0;
    build_capacitance();
    for (int node = 0; node < Nodes; node++) begin
      voltage[node] = vmid_v;
      driven[node]  = 1;
    end
    voltage[TopA] = vcm_v;
    voltage[TopB] = vcm_v;
    settle();
    forever begin
      @(enable, high, top_a, top_b, sample_a, sample_b, connect_a, connect_b, short_bus,
        mid, up, down, celsius, bias_ua);
      #0.001;
      previous = plate_difference();
      leaving  = !bit0_switched && (up[0] || down[0]);
      settle();
      if (leaving) begin
        bit0_step = plate_difference() - previous;
        if (bit0_step < 0.0) bit0_step = -bit0_step;
      end
      bit0_switched = up[0] || down[0];
    end
  end

  // ---------------------------------------------------------------- comparator
  // Offset and noise are referred to the plates. With the preamp off the
  // latch resolves on its own offset and noise.
  initial decision = 1'b0;

  always @(posedge strobe) begin : compare
    real difference;
    difference = preamp_on ? plate_difference() : 0.0;
    difference += 1e-6 * comparator_offset_uv
                + 1e-6 * comparator_noise_uv * $dist_normal(seed, 0, 1000000) / 1.0e6;
    decision <= (difference > 0.0);

    if (up == '0 && down == '0) strobes = 0;
    if (strobes < Decisions) begin
      strobe_difference[strobes] = plate_difference();
      strobe_decision[strobes]   = (difference > 0.0);
    end
    strobes++;
  end

endmodule
