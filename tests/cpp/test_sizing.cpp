// Sizing for current (router/sizing.cpp and the router's sized legality):
// tests written for the mutations of that code that the first tests let
// through; the two real cells are routed from the main build's footprints
// and currents (make runs before ctest).
#include <gtest/gtest.h>

#include <algorithm>
#include <climits>
#include <functional>
#include <map>
#include <set>

#include "helpers.h"
#include "parsers/currents.h"
#include "parsers/footprints.h"
#include "parsers/netlist.h"
#include "parsers/place.h"
#include "parsers/rules.h"
#include "parsers/tmpl.h"
#include "placer/placer.h"
#include "router/router.h"
#include "router/router_impl.h"
#include "writer/match.h"

using namespace agil;
using namespace agil_test;

namespace {


bool contains(const Box& outer, const Box& inner) {
  return X0(outer) <= X0(inner) && Y0(outer) <= Y0(inner) && X1(outer) >= X1(inner) && Y1(outer) >= Y1(inner);
}

struct Routed {
  Netlist n;
  Place p;
  Template t;
  Footprints f;
  Placed placed;
  Currents c;
  RouteResult r;
};

std::unique_ptr<Routed> route(const std::string& dir, const std::string& cell, const std::string& cellDir = "") {
  auto x = std::make_unique<Routed>();
  std::string cd = cellDir.empty() ? dir : cellDir, base = cellDir.empty() ? cell : "pairx";
  x->n = parseNetlist(cd + "/" + base + ".spice");
  x->p = parsePlace(cd + "/" + base + ".place");
  x->t = parseTemplate(casePath("slice.tmpl"));
  x->f = parseFootprints(casePath("fp.txt"));
  checkPlace(x->p, x->n, x->t);
  x->placed = placeCell(x->n, x->p, x->t, x->f);
  x->c = parseCurrents(dir + "/" + cell + ".currents");
  x->r = routeCell(x->placed, x->p, x->t, &x->c);
  return x;
}

const NetRoute& net(const RouteResult& r, const std::string& name) {
  for (auto& n : r.nets)
    if (n.net == name) return n;
  throw std::runtime_error("net " + name + " not routed");
}

// every drawn run as wide as its edges, every via with its cut count and its
// class's pads, every covering stub across its terminal to the far edge and as
// thick as the net's wire, no stub onto a rail or pin covering it
void expectDrawnAsSized(const RouteResult& r, const Template& t) {
  const GridInfo& g = r.grid;
  for (auto& n : r.nets) {
    std::vector<DrawnShape> d;
    std::vector<std::vector<std::pair<int, int>>> runs;
    drawNet(r, n, d, &runs);
    auto cl = r.classes.find(n.net);
    for (size_t i = 0; i < d.size(); ++i) {
      if (runs[i].empty()) continue;
      int m = metalIndex(d[i].layer);
      bool horiz = runs[i].front().second - runs[i].front().first == 1;
      int across = horiz ? Y1(d[i].box) - Y0(d[i].box) : X1(d[i].box) - X0(d[i].box);
      for (auto& e : runs[i]) {
        auto it = n.width[m].find(e);
        int w = it == n.width[m].end() ? 2 * g.hw[m] : it->second;
        EXPECT_EQ(across, w) << n.net << " metal " << m + 1 << " edge at (" << g.x(e.first) << "," << g.y(e.first) << ")";
      }
    }
    for (int v = 0; v < 2; ++v)
      for (int p : n.vias[v]) {
        auto it = n.cuts[v].find(p);
        int want = it == n.cuts[v].end() ? 1 : it->second;
        NetClass c = cl != r.classes.end() && !n.thinVia(v, p) ? cl->second : NetClass();
        Box pad = padBox(g, c, g.x(p), g.y(p));
        int cuts = 0, pads = 0;
        const Layer kVia[2] = {Layer::Via1, Layer::Via2}, kMetal[3] = {Layer::Metal1, Layer::Metal2, Layer::Metal3};
        for (auto& s : d) {
          if (s.layer == kVia[v] && contains(pad, s.box)) ++cuts;
          if ((s.layer == kMetal[v] || s.layer == kMetal[v + 1]) && s.box == pad) ++pads;
        }
        EXPECT_EQ(cuts, want) << n.net << " Via" << v + 1 << " at (" << g.x(p) << "," << g.y(p) << ")";
        EXPECT_EQ(pads, 2) << n.net << " Via" << v + 1 << " pads at (" << g.x(p) << "," << g.y(p) << ")";
      }
    for (auto& s : n.stubs) {
      const std::string& l = r.targets[s.target].label;
      bool railOrPin = l.rfind("rail ", 0) == 0 || l.rfind("pin ", 0) == 0;
      if (railOrPin) EXPECT_FALSE(s.cover) << n.net << " onto " << l;
      if (!s.cover || s.len == 0) continue;
      Box b = stubBox(s, stubSpan(g, &cl->second, s), stubReach(g, &cl->second, s));
      bool found = false;
      const Layer kM[3] = {Layer::Metal1, Layer::Metal2, Layer::Metal3};
      for (auto& x : d) found |= x.layer == kM[s.layer] && x.box == b;
      EXPECT_TRUE(found) << n.net << " covering stub onto " << l << " not drawn";
      int thick = wireWidth(t, s.layer, cl->second.tracks[s.layer]);
      if (s.x0 == s.x1) {
        EXPECT_LE(X0(b), X0(s.term)) << l;
        EXPECT_GE(X1(b), X1(s.term)) << l;
        EXPECT_EQ(s.y1 > s.y0 ? Y1(b) : Y0(b), s.y1 > s.y0 ? Y1(s.term) : Y0(s.term)) << l;
        EXPECT_GE(Y1(b) - Y0(b), thick) << l;
      } else {
        EXPECT_LE(Y0(b), Y0(s.term)) << l;
        EXPECT_GE(Y1(b), Y1(s.term)) << l;
        EXPECT_EQ(s.x1 > s.x0 ? X1(b) : X0(b), s.x1 > s.x0 ? X1(s.term) : X0(s.term)) << l;
        EXPECT_GE(X1(b) - X0(b), thick) << l;
      }
    }
  }
}

// a routed tree built here on a 20 x 20 grid for sizeRoutes
struct Tree {
  RouteResult r;
  Place place;
  Currents c;
  Template t = parseTemplate(casePath("slice.tmpl"));
  Tree() {
    r.grid.g = 500;
    r.grid.NX = r.grid.NY = 20;
    r.grid.W = r.grid.H = 9500;
    c.file = "synthetic.currents";
    c.states = 1;
  }
  int node(int ix, int iy) const { return r.grid.node(ix, iy); }
  int target(const std::string& label, const std::string& net) {
    r.targets.push_back({label, net, {}});
    return static_cast<int>(r.targets.size()) - 1;
  }
  Stub stub(int m, int p, int t) const {
    const GridInfo& g = r.grid;
    Stub s{m, p, t, 0, mkbox(g.x(p), g.y(p), g.x(p) + 1, g.y(p) + 1), g.x(p), g.y(p), g.x(p), g.y(p)};
    s.term = g.square(m, p);
    return s;
  }
  void run(NetRoute& n, int m, int a, int b) const {
    int step = r.grid.y(a) == r.grid.y(b) ? 1 : r.grid.NX;
    for (int p = std::min(a, b); p < std::max(a, b); p += step) n.edges[m].insert({p, p + step});
  }
};

// pin A (2,5) -- Metal2 -- R1.1 (6,5); at (4,5) a Via2 up and a Metal3 branch
// to Q1.B at (4,7), routed thin (as routeNet leaves a base's connection)
Tree thinBranch(double q) {
  Tree x;
  int pa = x.target("pin A", "A"), r1 = x.target("R1.1", "A"), qb = x.target("Q1.B", "A");
  NetRoute n;
  n.net = "A";
  x.run(n, 1, x.node(2, 5), x.node(6, 5));
  n.vias[1].insert(x.node(4, 5));
  x.run(n, 2, x.node(4, 5), x.node(4, 7));
  n.stubs = {x.stub(1, x.node(2, 5), pa), x.stub(1, x.node(6, 5), r1), x.stub(2, x.node(4, 7), qb)};
  n.stubs[2].thin = true;
  for (int iy = 5; iy <= 7; ++iy) n.thin.insert({2, x.node(4, iy)});
  x.c.port["A"] = {1e-3 + q};
  x.c.term["R1.1"] = {1e-3};
  x.c.term["Q1.B"] = {q};
  x.r.classes = netClasses(x.r.targets, x.c, x.t);
  x.r.nets = {n};
  return x;
}

}  // namespace

// ---- sizing.cpp units

TEST(SizingMore, ClassFromTheWorstStateWithTheMargin) {
  Template t = parseTemplate(casePath("slice.tmpl"));
  std::vector<Target> tg = {{"pin A", "A", {}}, {"R1.1", "A", {}}, {"R2.1", "A", {}},
                            {"pin B", "B", {}}, {"R3.1", "B", {}}};
  Currents c;
  c.file = "x";
  c.states = 3;  // the worst state in the middle
  c.port["A"] = {0.2e-3, 0.75e-3, 0.1e-3};
  c.term["R1.1"] = {0.1e-3, 0.5e-3, 0.05e-3};
  c.term["R2.1"] = {0.1e-3, 0.25e-3, 0.05e-3};
  c.port["B"] = {0.1e-3, 1.3e-3, 0.1e-3};
  c.term["R3.1"] = {0.1e-3, 1.3e-3, 0.1e-3};
  auto cl = netClasses(tg, c, t);
  ASSERT_TRUE(cl.count("A"));
  EXPECT_NEAR(cl.at("A").current, 0.75e-3, 1e-12);  // half of 0.75 + 0.5 + 0.25 mA, state 2
  EXPECT_EQ(cl.at("A").cuts, 3);                     // 110 % of it, 0.825 mA: 3 cuts (0.75 mA: 2)
  ASSERT_TRUE(cl.count("B"));
  EXPECT_EQ(cl.at("B").tracks[1], 3);  // 1.43 mA: more than two Metal2 tracks' 1.4 mA (1.3 mA: 2)
  EXPECT_EQ(cl.at("B").tracks[2], 3);
}

TEST(SizingMore, CutAndThinEdges) {
  Template t = parseTemplate(casePath("slice.tmpl"));
  EXPECT_EQ(cutsFor(0.0), 1);                                 // a via without current: one cut
  EXPECT_EQ(cutsFor(3 * rules::kViaI * (1 + 1e-12)), 3);      // a rounding error past a multiple
  EXPECT_TRUE(thinCurrent(t, 0.327e-3));                      // 110 %: 0.36 mA on 200 nm Metal1
  EXPECT_FALSE(thinCurrent(t, 0.33e-3));                      // 110 %: 0.363 mA
}

TEST(SizingMore, ArraysFillRowsFromTheBottomAndFitTheirPads) {
  GridInfo g;
  for (int n = 1; n <= 9; ++n)
    for (int dir : {1, -1}) {
      auto cuts = arrayCuts(1000, 2000, n, dir);
      ASSERT_EQ(cuts.size(), static_cast<size_t>(n));
      int k = 1;
      while (k * k < n) ++k;
      int h = arrayHalf(n);
      Box all = cuts[0];
      for (auto& c : cuts)
        all = mkbox(std::min(X0(all), X0(c)), std::min(Y0(all), Y0(c)), std::max(X1(all), X1(c)), std::max(Y1(all), Y1(c)));
      EXPECT_EQ(X0(all), 1000 - h) << n;
      EXPECT_EQ(X1(all), 1000 + h) << n;
      EXPECT_EQ(Y0(all), 2000 - h) << n;
      EXPECT_LE(Y1(all), 2000 + h) << n;
      for (int i = 0; i < n; ++i) {  // rows from the bottom, each from the left (dir -1: the right)
        int cx = (X0(cuts[i]) + X1(cuts[i])) / 2, cy = (Y0(cuts[i]) + Y1(cuts[i])) / 2;
        EXPECT_EQ(cy, 2000 - h + rules::kCut / 2 + (i / k) * rules::kCutPitch) << n << " cut " << i;
        EXPECT_EQ(cx, 1000 + dir * (-h + rules::kCut / 2 + (i % k) * rules::kCutPitch)) << n << " cut " << i;
      }
    }
  // every class's pad holds its array with the 50 nm enclosure, its Metal2 block and the one-cut pad
  for (int tracks = 1; tracks <= 3; ++tracks)
    for (int n = 1; n <= 9; ++n)
      for (int dir : {1, -1}) {
        NetClass c;
        c.tracks[1] = tracks;
        c.cuts = n;
        c.dir = dir;
        Box pad = padBox(g, c, 3000, 3000);
        auto [cx, cy] = arrayCentre(g, c, 3000, 3000);
        for (auto& cut : arrayCuts(cx, cy, n, dir))
          EXPECT_TRUE(contains(pad, grown(cut, (rules::kPad - rules::kCut) / 2))) << tracks << " tracks " << n << " cuts";
        EXPECT_TRUE(contains(pad, blockBox(g, 1, tracks, dir, 3000, 3000)));
        EXPECT_TRUE(contains(pad, mkbox(3000 - rules::kPad / 2, 3000 - rules::kPad / 2, 3000 + rules::kPad / 2,
                                        3000 + rules::kPad / 2)));
      }
}

TEST(SizingMore, CoveringStubsSpanTheirTerminal) {
  Template t = parseTemplate(casePath("slice.tmpl"));
  GridInfo g;
  for (int tracks : {2, 3}) {
    NetClass c;
    c.tracks[0] = tracks;
    c.tracks[1] = c.tracks[2] = 2;
    c.cuts = 3;
    c.noPlanar[0] = true;
    int thick = wireWidth(t, 0, tracks);
    // vertical, up onto a 960 nm bar (as P onto RA.1 in pairx): wider than a 2-track stub
    Stub v{0, 0, 0, 70, mkbox(3400, 8500, 3600, 8570), 3500, 8500, 3500, 8570};
    v.term = mkbox(3020, 8570, 3980, 8870);
    v.cover = true;
    Box b = stubBox(v, stubSpan(g, &c, v), stubReach(g, &c, v));
    EXPECT_LE(X0(b), 3020) << tracks;
    EXPECT_GE(X1(b), 3980) << tracks;
    EXPECT_EQ(Y1(b), 8870) << tracks;
    EXPECT_GE(Y1(b) - Y0(b), thick) << tracks;
    // horizontal, onto a standing bar to the right, and the mirror image to the left
    for (int dir : {1, -1}) {
      Stub h{0, 0, 0, 70, Box(), 5000, 5000, 5000 + dir * 70, 5000};
      h.term = dir > 0 ? mkbox(5070, 4520, 5370, 5480) : mkbox(4630, 4520, 4930, 5480);
      h.cover = true;
      c.dir = dir;
      Box s = stubBox(h, stubSpan(g, &c, h), stubReach(g, &c, h));
      EXPECT_EQ(dir > 0 ? X1(s) : X0(s), dir > 0 ? 5370 : 4630) << tracks << " " << dir;
      EXPECT_LE(Y0(s), 4520) << tracks << " " << dir;
      EXPECT_GE(Y1(s), 5480) << tracks << " " << dir;
      EXPECT_GE(X1(s) - X0(s), thick) << tracks << " " << dir;
    }
  }
}

// ---- sizeRoutes on trees built here

TEST(SizingMore, ThinPartsAreSizedAndCheckedThin) {
  Tree ok = thinBranch(0.3e-3);
  sizeRoutes(ok.r, ok.place, ok.c, ok.t);
  const NetRoute& n = ok.r.nets[0];
  for (auto& e : n.edges[2]) EXPECT_EQ(n.width[2].at(e), 200);
  for (auto& e : n.edges[1]) EXPECT_GT(n.width[1].at(e), 200);
  EXPECT_EQ(n.cuts[1].at(ok.node(4, 5)), 1);  // 0.33 mA: one cut, not the class's
  Tree via = thinBranch(0.5e-3);               // 0.55 mA through the thin via: two cuts
  EXPECT_NE(errorOf([&] { sizeRoutes(via.r, via.place, via.c, via.t); })
                .find("net A: Via2 at (2000,2500) carries 0.55 mA (margin included), more than the size it was routed at"),
            std::string::npos);
  Tree wire = thinBranch(0.6e-3);  // 0.66 mA on the thin Metal3 branch: two tracks
  EXPECT_NE(errorOf([&] { sizeRoutes(wire.r, wire.place, wire.c, wire.t); }).find("net A: Metal3 wire at (2000,2500)"),
            std::string::npos);
  // a thin stub straight off the wide Metal2 run
  Tree stub = thinBranch(0.6e-3);
  NetRoute& s = stub.r.nets[0];
  s.vias[1].clear();
  s.edges[2].clear();
  s.thin.clear();
  s.stubs[2] = stub.stub(1, stub.node(4, 5), 2);
  s.stubs[2].thin = true;
  EXPECT_NE(errorOf([&] { sizeRoutes(stub.r, stub.place, stub.c, stub.t); }).find("net A: Metal2 stub at (2000,2500)"),
            std::string::npos);
}

TEST(SizingMore, MarginAndOwnCurrentInSizeRoutes) {
  // 1.1 mA through one via: 1.21 mA with the margin, 4 cuts (3 without)
  Tree x;
  int pa = x.target("pin A", "A"), r1 = x.target("R1.1", "A");
  NetRoute n;
  n.net = "A";
  x.run(n, 1, x.node(2, 5), x.node(4, 5));
  n.vias[1].insert(x.node(4, 5));
  x.run(n, 2, x.node(4, 5), x.node(4, 7));
  n.stubs = {x.stub(1, x.node(2, 5), pa), x.stub(2, x.node(4, 7), r1)};
  x.c.port["A"] = {1.1e-3};
  x.c.term["R1.1"] = {1.1e-3};
  x.r.classes = netClasses(x.r.targets, x.c, x.t);
  x.r.nets = {n};
  sizeRoutes(x.r, x.place, x.c, x.t);
  EXPECT_EQ(x.r.nets[0].cuts[1].at(x.node(4, 5)), 4);
}

TEST(SizingMore, HalfAPercentKclMissStops) {
  Tree x;
  int pa = x.target("pin A", "A"), r1 = x.target("R1.1", "A");
  NetRoute n;
  n.net = "A";
  x.run(n, 1, x.node(2, 5), x.node(6, 5));
  n.stubs = {x.stub(1, x.node(2, 5), pa), x.stub(1, x.node(6, 5), r1)};
  x.c.port["A"] = {1.0e-3};
  x.c.term["R1.1"] = {0.995e-3};  // a 5 uA base current lost
  x.r.classes = netClasses(x.r.targets, x.c, x.t);
  x.r.nets = {n};
  EXPECT_NE(errorOf([&] { sizeRoutes(x.r, x.place, x.c, x.t); }).find("net A: its terminal currents do not sum to zero in state 1"),
            std::string::npos);
}

TEST(SizingMore, PairLegsTakeTheLargerSize) {
  // P carries 1 mA, its mirror image N 0.3 mA: N is drawn as P is
  Tree x;
  int pp = x.target("pin P", "P"), r1 = x.target("R1.1", "P"), pn = x.target("pin N", "N"), r2 = x.target("R2.1", "N");
  NetRoute p, n;
  p.net = "P";
  x.run(p, 1, x.node(2, 5), x.node(4, 5));
  p.vias[1].insert(x.node(4, 5));
  x.run(p, 2, x.node(4, 5), x.node(4, 7));
  p.stubs = {x.stub(1, x.node(2, 5), pp), x.stub(2, x.node(4, 7), r1)};
  n.net = "N";
  x.run(n, 1, x.node(15, 5), x.node(17, 5));
  n.vias[1].insert(x.node(15, 5));
  x.run(n, 2, x.node(15, 5), x.node(15, 7));
  n.stubs = {x.stub(1, x.node(17, 5), pn), x.stub(2, x.node(15, 7), r2)};
  x.c.port["P"] = {1.0e-3};
  x.c.term["R1.1"] = {1.0e-3};
  x.c.port["N"] = {0.3e-3};
  x.c.term["R2.1"] = {0.3e-3};
  x.r.classes = netClasses(x.r.targets, x.c, x.t);
  NetClass c = x.r.classes.at("P");
  x.r.classes["N"] = c;
  x.r.classes["N"].dir = -1;
  x.r.nets = {p, n};
  x.place.pairs.push_back({"P", "N", 0});
  sizeRoutes(x.r, x.place, x.c, x.t);
  const GridInfo& g = x.r.grid;
  for (int m = 1; m < 3; ++m)
    for (auto& e : x.r.nets[0].edges[m]) {
      int a = g.mirror(e.first), b = g.mirror(e.second);
      EXPECT_EQ(x.r.nets[0].width[m].at(e), 700);
      EXPECT_EQ(x.r.nets[1].width[m].at({std::min(a, b), std::max(a, b)}), 700);
    }
  EXPECT_EQ(x.r.nets[0].cuts[1].at(x.node(4, 5)), 3);
  EXPECT_EQ(x.r.nets[1].cuts[1].at(x.node(15, 5)), 3);
}

// a 2-track net: R1.1 takes 1 mA at (4,5), R2.1 0.1 mA at (8,5); the Metal2
// run (4,5)-(8,5) carries 0.1 mA, so it is drawn one track; a stub of the net
// onto pin A at (7,6) ends 150 nm above it. thin: that run was routed thin.
// Returns the net as sizeRoutes left it.
static NetRoute notchCase(bool thin) {
  Tree x;
  int pa = x.target("pin A", "A"), r1 = x.target("R1.1", "A"), r2 = x.target("R2.1", "A");
  NetRoute n;
  n.net = "A";
  x.run(n, 1, x.node(2, 5), x.node(8, 5));
  n.vias[1].insert(x.node(2, 5));
  x.run(n, 2, x.node(2, 5), x.node(2, 8));
  x.run(n, 2, x.node(2, 8), x.node(7, 8));
  n.vias[1].insert(x.node(7, 8));
  x.run(n, 1, x.node(7, 8), x.node(7, 6));
  Stub s = x.stub(1, x.node(7, 6), pa);
  s.len = 250;
  s.y1 = x.r.grid.y(x.node(7, 6)) - 250;
  s.term = mkbox(3355, 2455, 3645, 2750);
  n.stubs = {s, x.stub(1, x.node(4, 5), r1), x.stub(1, x.node(8, 5), r2)};
  if (thin) {
    n.stubs[2].thin = true;
    for (int ix = 5; ix <= 8; ++ix) n.thin.insert({1, x.node(ix, 5)});
  }
  x.c.port["A"] = {1.1e-3};
  x.c.term["R1.1"] = {1.0e-3};
  x.c.term["R2.1"] = {0.1e-3};
  x.r.classes = netClasses(x.r.targets, x.c, x.t);
  x.r.nets = {n};
  sizeRoutes(x.r, x.place, x.c, x.t);
  return x.r.nets[0];
}

TEST(SizingMore, NarrowRunBesideItsOwnStubIsWidened) {
  // the one-track run would leave a notch below the stub: back to the class width
  NetRoute r = notchCase(false);
  Tree x;
  EXPECT_EQ(r.width[1].at({x.node(6, 5), x.node(7, 5)}), 700);
  EXPECT_EQ(r.width[1].at({x.node(7, 5), x.node(8, 5)}), 700);
}

// ---- settleSizes: pair legs made alike and notches closed, in a bounded number of passes

// pair P N, no wires: P's Via2 at (4,5) with p cuts, N's at its mirror image (15,5) with n
static Tree viaPair(int p, int n) {
  Tree x;
  NetRoute a, b;
  a.net = "P";
  b.net = "N";
  a.vias[1].insert(x.node(4, 5));
  b.vias[1].insert(x.node(15, 5));
  a.cuts[1][x.node(4, 5)] = p;
  b.cuts[1][x.node(15, 5)] = n;
  x.r.nets = {a, b};
  x.place.pairs.push_back({"P", "N", 0});
  return x;
}

TEST(Settle, PastItsBoundTheRunStops) {
  // the first pass gives N P's 3 cuts, so a second pass must look again: a
  // bound of one pass stops the run with the message
  Tree x = viaPair(3, 1);
  EXPECT_EQ(errorOf([&] { settleSizes(x.r, x.place, 1); }),
            "agil: sizing did not settle: pair legs or notches still changed sizes on pass 1, the last one allowed");
  Tree y = viaPair(3, 1);
  EXPECT_EQ(errorOf([&] { settleSizes(y.r, y.place, 2); }), "");
  EXPECT_EQ(y.r.nets[1].cuts[1].at(y.node(15, 5)), 3);
}

TEST(Settle, AlikeLegsSettleInOnePass) {
  // nothing to change: the first pass finds that and is the last (with the
  // != of symmetric()'s cut counts turned into ==, equal cuts count as a
  // change and this stops at the bound)
  Tree x = viaPair(3, 3);
  EXPECT_EQ(errorOf([&] { settleSizes(x.r, x.place, 1); }), "");
}

TEST(Settle, AThinPartKeepsItsSizeBesideAWideMirrorImage) {
  // P's Via2 routed thin (checked at the template's one cut), N's at its
  // mirror image at the class size: P keeps its one cut, N its three; both
  // at the class size, both get the larger count
  Tree x = viaPair(1, 3);
  x.r.nets[0].thin = {{1, x.node(4, 5)}, {2, x.node(4, 5)}};
  EXPECT_EQ(errorOf([&] { settleSizes(x.r, x.place, 2); }), "");
  EXPECT_EQ(x.r.nets[0].cuts[1].at(x.node(4, 5)), 1);
  EXPECT_EQ(x.r.nets[1].cuts[1].at(x.node(15, 5)), 3);
  Tree y = viaPair(1, 3);
  EXPECT_EQ(errorOf([&] { settleSizes(y.r, y.place, 2); }), "");
  EXPECT_EQ(y.r.nets[0].cuts[1].at(y.node(4, 5)), 3);
}

TEST(Settle, BoundFromTheSizedUnitEdges) {
  // 2 + 2 x the unit edges of the sized nets: A (sized) has 3, B (not sized) is not counted
  Tree x;
  NetRoute a, b;
  a.net = "A";
  b.net = "B";
  x.run(a, 1, x.node(2, 5), x.node(5, 5));
  x.run(b, 1, x.node(2, 8), x.node(5, 8));
  for (auto& e : a.edges[1]) a.width[1][e] = 700;
  for (auto& e : b.edges[1]) b.width[1][e] = 200;
  x.r.nets = {a, b};
  x.r.classes["A"] = NetClass();
  EXPECT_EQ(settlePasses(x.r), 8);
}

// ---- routing with a thin branch (tests/cases/cpp/sizing/branch: RA 1 mA, RB 0.1 mA off net A)

TEST(RouterSized, ThinBranchStaysThinAndEverythingIsDrawnAsSized) {
  auto x = route(casePath("sizing"), "branch");
  const RouteResult& r = x->r;
  EXPECT_TRUE(checkRoutes(x->placed, r).empty());
  const GridInfo& g = r.grid;
  const NetRoute& a = net(r, "A");
  EXPECT_EQ(r.classes.at("A").cuts, 4);
  int rb = -1, ra = -1;
  for (size_t i = 0; i < r.targets.size(); ++i) {
    if (r.targets[i].label == "RB.1") rb = static_cast<int>(i);
    if (r.targets[i].label == "RA.1") ra = static_cast<int>(i);
  }
  for (auto& s : a.stubs) {
    if (s.target == rb) {
      EXPECT_TRUE(s.thin);
      EXPECT_FALSE(s.cover);
      EXPECT_TRUE(a.thin.count({s.layer, s.node}));
      // RB.1's via: thin, one cut
      for (int v = 0; v < 2; ++v)
        if (a.vias[v].count(s.node)) {
          EXPECT_TRUE(a.thinVia(v, s.node));
          EXPECT_EQ(a.cuts[v].at(s.node), 1);
        }
    }
    if (s.target == ra) {
      EXPECT_TRUE(s.cover);
      for (int v = 0; v < 2; ++v)
        if (a.vias[v].count(s.node)) EXPECT_EQ(a.cuts[v].at(s.node), 3) << "1.1 mA with the margin";
    }
  }
  // every Metal2 edge of the thin branch (to RB.1's via) one track; the feed 2 tracks
  int thinEdges = 0;
  for (auto& e : a.edges[1])
    if (a.thinEdge(1, e)) {
      ++thinEdges;
      EXPECT_EQ(a.width[1].at(e), 200) << g.x(e.first);
    }
  EXPECT_GT(thinEdges, 0);
  // the Via2s carry pin A's 1.1 mA: 4 cuts
  for (int p : a.vias[1]) EXPECT_EQ(a.cuts[1].at(p), 4);
  expectDrawnAsSized(r, x->t);
}

TEST(RouterSized, PairxIsDrawnAsSized) {
  auto x = route(AGIL_CASES, "pairx");
  expectDrawnAsSized(x->r, x->t);
}

// ---- currents parser

TEST(CurrentsMore, MoreErrors) {
  auto d = tempDir();
  const std::string src = casePath("pairx.currents");
  auto n = static_cast<int>(readAll(src).size());
  auto f = edited(src, d, 10, "i 0 RA 1 1.0e-03");
  EXPECT_EQ(errorOf([&] { parseCurrents(f); }), f + ":10: state 0 is not 1..2");
  f = edited(src, d, 8, "state 2 test s1");
  EXPECT_EQ(errorOf([&] { parseCurrents(f); }), f + ":8: state 2 out of order");
  f = edited(src, d, 7, "states 3");  // every pair held, one state more announced
  EXPECT_EQ(errorOf([&] { parseCurrents(f); }), f + ":" + std::to_string(n) + ": 2 state lines, 'states' says 3");
  auto lines = readAll(src);
  lines.push_back("i 1 RA 1 1.0e-03");
  f = d + "/after.currents";
  writeAll(f, lines);
  EXPECT_EQ(errorOf([&] { parseCurrents(f); }), f + ":" + std::to_string(n + 1) + ": text after 'end'");
  f = edited(src, d, 30, "max RA 1 1.1e-03");  // larger than every state's
  EXPECT_EQ(errorOf([&] { parseCurrents(f); }), f + ":30: terminal RA.1: max is not the largest |current| of its states");
  f = edited(src, d, 30, "max RA 1 1.001e-03");  // 0.1 % off
  EXPECT_EQ(errorOf([&] { parseCurrents(f); }), f + ":30: terminal RA.1: max is not the largest |current| of its states");
  f = edited(src, d, 30, "# no max line");
  EXPECT_EQ(errorOf([&] { parseCurrents(f); }), f + ":" + std::to_string(n) + ": terminal RA.1: no max line");
  f = edited(src, d, 1, "max RZ 9 1.0e-03");
  EXPECT_EQ(errorOf([&] { parseCurrents(f); }), f + ":1: terminal RZ.9: a max line without values");
  f = edited(src, d, 10, "i 1 RA 1 1e300t");  // finite as read, infinite once scaled
  EXPECT_EQ(errorOf([&] { parseCurrents(f); }), f + ":10: 1e300t is not a current");
  f = edited(src, d, 3, "# no cell line");
  EXPECT_EQ(errorOf([&] { parseCurrents(f); }), f + ":" + std::to_string(n) + ": no 'cell' or 'states' line");
}


TEST(SizingMore, ThinRunIsNeverWidened) {
  // routed thin, the run was checked at the template's width and stays at it
  NetRoute r = notchCase(true);
  Tree x;
  for (int ix = 4; ix < 8; ++ix) EXPECT_EQ(r.width[1].at({x.node(ix, 5), x.node(ix + 1, 5)}), 200) << ix;
}

TEST(RouterSized, CheckFindsAWideSpacingMiss) {
  // 230 nm beside P's 700 nm Metal3 wire: Mn.e (240 nm next to a wide wire), not Mn.b (210 nm)
  auto x = route(AGIL_CASES, "pairx");
  Box run = mkbox(0, 0, 0, 0);
  for (auto& s : drawRoutes(x->r))
    if (s.net == "P" && s.layer == Layer::Metal3 && Y1(s.box) - Y0(s.box) > Y1(run) - Y0(run)) run = s.box;
  ASSERT_TRUE(rules::isWide(2, run));
  int ym = (Y0(run) + Y1(run)) / 2;
  Placed near = x->placed, far = x->placed;
  near.shapes.push_back({Layer::Metal3, mkbox(X1(run) + 230, ym - 300, X1(run) + 500, ym + 300), "ZZ", -1, ""});
  far.shapes.push_back({Layer::Metal3, mkbox(X1(run) + 245, ym - 300, X1(run) + 515, ym + 300), "ZZ", -1, ""});
  auto p = checkRoutes(near, x->r);
  ASSERT_EQ(p.size(), 1u);
  EXPECT_NE(p[0].find("spacing: Metal3 "), std::string::npos) << p[0];
  EXPECT_TRUE(checkRoutes(far, x->r).empty());
}

// ---- the latch and the flip-flop with their DC-proof currents (frozen copies
// of build/<cell>'s footprints.txt and currents/currents.txt)

namespace {

// DRC-like: separate pieces of metal (any nets, routed or not, one of them
// routed) closer than the spacing; checkRoutes only looks between nets
std::vector<std::string> pieceSpacing(const Placed& placed, const RouteResult& r) {
  struct S { Layer layer; Box box; bool routed; };
  std::vector<S> all;
  for (auto& s : placed.shapes) all.push_back({s.layer, s.box, false});
  for (auto& s : placed.rails) all.push_back({s.layer, s.box, false});
  for (auto& s : placed.pins) all.push_back({s.layer, s.box, false});
  for (auto& d : drawRoutes(r)) all.push_back({d.layer, d.box, true});
  std::vector<int> parent(all.size());
  for (size_t i = 0; i < all.size(); ++i) parent[i] = static_cast<int>(i);
  std::function<int(int)> find = [&](int a) { return parent[a] == a ? a : parent[a] = find(parent[a]); };
  auto touch = [](const Box& a, const Box& b) {
    int ix = std::min(X1(a), X1(b)) - std::max(X0(a), X0(b)), iy = std::min(Y1(a), Y1(b)) - std::max(Y0(a), Y0(b));
    return ix >= 0 && iy >= 0 && (ix > 0 || iy > 0);
  };
  for (size_t i = 0; i < all.size(); ++i)
    for (size_t j = i + 1; j < all.size(); ++j)
      if (all[i].layer == all[j].layer && metalIndex(all[i].layer) >= 0 && touch(all[i].box, all[j].box))
        parent[find(static_cast<int>(i))] = find(static_cast<int>(j));
  std::vector<std::string> out;
  for (size_t i = 0; i < all.size(); ++i)
    for (size_t j = i + 1; j < all.size(); ++j) {
      int m = metalIndex(all[i].layer);
      if (all[i].layer != all[j].layer || (!all[i].routed && !all[j].routed)) continue;
      bool cut = all[i].layer == Layer::Via1 || all[i].layer == Layer::Via2;
      if (m < 0 && !cut) continue;
      if (cut && all[i].box == all[j].box) continue;  // one cut drawn twice
      if (!cut && find(static_cast<int>(i)) == find(static_cast<int>(j))) continue;
      int sp = cut ? rules::kCutSpace : rules::spacing(m, rules::isWide(m, all[i].box) || rules::isWide(m, all[j].box));
      if (overlaps(grown(all[i].box, sp), all[j].box))
        out.push_back(std::string(layerName(all[i].layer)) + " (" + std::to_string(X0(all[i].box)) + "," +
                      std::to_string(Y0(all[i].box)) + ") and (" + std::to_string(X0(all[j].box)) + "," +
                      std::to_string(Y0(all[j].box)) + ")");
    }
  return out;
}


// loops in a net's drawn metal (as the electromigration gate finds them):
// pieces = touching boxes of one metal (routes, the net's device metal, rails,
// pins); each routed via joins the pieces under its pads, the device's own
// cuts join theirs once; a join of two pieces already joined is a loop
std::vector<std::string> metalLoops(const Placed& placed, const RouteResult& r) {
  std::vector<std::string> out;
  const GridInfo& g = r.grid;
  for (auto& n : r.nets) {
    struct B { int m; Box box; };
    std::vector<B> bs;
    std::vector<std::pair<int, Box>> cuts;  // placed cuts of the net: via index, box
    auto add = [&](Layer l, const Box& b) {
      int m = metalIndex(l);
      if (m >= 0) bs.push_back({m, b});
      if (l == Layer::Via1) cuts.push_back({0, b});
      if (l == Layer::Via2) cuts.push_back({1, b});
    };
    for (auto& s : placed.shapes) if (s.net == n.net) add(s.layer, s.box);
    for (auto& s : placed.rails) if (s.net == n.net) add(s.layer, s.box);
    for (auto& s : placed.pins) if (s.net == n.net) add(s.layer, s.box);
    std::vector<DrawnShape> d;
    drawNet(r, n, d, nullptr);
    for (auto& s : d) if (metalIndex(s.layer) >= 0) bs.push_back({metalIndex(s.layer), s.box});
    std::vector<int> par(bs.size());
    for (size_t i = 0; i < bs.size(); ++i) par[i] = static_cast<int>(i);
    std::function<int(int)> find = [&](int a) { return par[a] == a ? a : par[a] = find(par[a]); };
    auto touch = [](const Box& a, const Box& b) {
      int ix = std::min(X1(a), X1(b)) - std::max(X0(a), X0(b)), iy = std::min(Y1(a), Y1(b)) - std::max(Y0(a), Y0(b));
      return ix >= 0 && iy >= 0 && (ix > 0 || iy > 0);
    };
    for (size_t i = 0; i < bs.size(); ++i)
      for (size_t j = i + 1; j < bs.size(); ++j)
        if (bs[i].m == bs[j].m && touch(bs[i].box, bs[j].box)) par[find(static_cast<int>(i))] = find(static_cast<int>(j));
    auto pieceAt = [&](int m, const Box& b) {  // the piece of metal m under box b
      for (size_t i = 0; i < bs.size(); ++i)
        if (bs[i].m == m && overlaps(bs[i].box, b) && touch(bs[i].box, b)) return find(static_cast<int>(i));
      return -1;
    };
    std::set<std::pair<int, int>> edges;  // pieces joined by the device's cuts
    std::vector<std::pair<int, int>> viaEdges;
    for (auto& [v, c] : cuts) {
      int a = pieceAt(v, c), b = pieceAt(v + 1, c);
      if (a >= 0 && b >= 0) edges.insert({a, b});
    }
    for (int v = 0; v < 2; ++v)
      for (int p : n.vias[v]) {
        Box c = mkbox(g.x(p) - 1, g.y(p) - 1, g.x(p) + 1, g.y(p) + 1);
        int a = pieceAt(v, c), b = pieceAt(v + 1, c);
        if (a >= 0 && b >= 0) viaEdges.push_back({a, b});
      }
    std::map<int, int> up;
    std::function<int(int)> f2 = [&](int a) { auto it = up.find(a); if (it == up.end() || it->second == a) return up[a] = a; return it->second = f2(it->second); };
    auto join = [&](std::pair<int, int> e, const std::string& what) {
      int a = f2(e.first), b = f2(e.second);
      if (a == b) out.push_back(n.net + ": " + what);
      else up[a] = b;
    };
    for (auto& e : edges) join(e, "device cuts");
    for (auto& e : viaEdges) join(e, "a routed via closes a loop");
  }
  return out;
}

void routesSizedAndClean(const std::string& cell) {
  auto x = std::make_unique<Routed>();
  x->n = parseNetlist(rootPath("cells/" + cell + "/" + cell + ".spice"));
  x->p = parsePlace(rootPath("cells/" + cell + "/" + cell + ".place"));
  x->t = parseTemplate(rootPath("template/slice.tmpl"));
  x->f = parseFootprints(rootPath("build/" + cell + "/footprints.txt"));
  checkPlace(x->p, x->n, x->t);
  x->placed = placeCell(x->n, x->p, x->t, x->f);
  x->c = parseCurrents(rootPath("build/" + cell + "/currents/currents.txt"));
  std::string err = errorOf([&] { x->r = routeCell(x->placed, x->p, x->t, &x->c); });
  ASSERT_EQ(err, "");
  const RouteResult& r = x->r;
  auto problems = checkRoutes(x->placed, r);
  EXPECT_TRUE(problems.empty()) << (problems.empty() ? "" : problems[0]);
  for (auto& pr : x->p.pairs) {
    long long a = net(r, pr.p).length(r.grid.g), b = net(r, pr.n).length(r.grid.g);
    EXPECT_LE(std::llabs(a - b), matchTolerance(a, b)) << pr.p << " " << pr.n;
  }
  expectDrawnAsSized(r, x->t);
  auto loops = metalLoops(x->placed, r);
  EXPECT_TRUE(loops.empty()) << loops.size() << " loops, first " << (loops.empty() ? "" : loops[0]);
  auto pieces = pieceSpacing(x->placed, r);
  EXPECT_TRUE(pieces.empty()) << pieces.size() << " pieces too close, first " << (pieces.empty() ? "" : pieces[0]);
  // cuts of one net: V1.b / Vn.b apart (checkRoutes only looks between nets)
  for (auto& n : r.nets) {
    std::vector<DrawnShape> d;
    drawNet(r, n, d, nullptr);
    for (size_t i = 0; i < d.size(); ++i)
      for (size_t j = i + 1; j < d.size(); ++j)
        if (metalIndex(d[i].layer) < 0 && d[i].layer == d[j].layer)
          EXPECT_FALSE(overlaps(grown(d[i].box, rules::kCutSpace - 1), d[j].box))
              << n.net << " " << layerName(d[i].layer) << " at " << X0(d[i].box) << "," << Y0(d[i].box) << " and "
              << X0(d[j].box) << "," << Y0(d[j].box);
  }
  // a sized net's wide current enters each terminal, pin and rail once: never
  // a second wide stub onto a target it already reaches (through its metal)
  for (auto& n : r.nets) {
    if (!r.classes.count(n.net)) continue;
    std::map<int, int> wide;
    for (auto& s : n.stubs)
      if (!s.thin) ++wide[s.target];
    for (auto& [tg, k] : wide) EXPECT_EQ(k, 1) << n.net << " onto " << r.targets[tg].label;
  }
  // a sized net's stubs: thin onto its thin targets, covering its other device terminals
  for (auto& n : r.nets) {
    if (!r.classes.count(n.net)) continue;
    for (auto& s : n.stubs) {
      const std::string& l = r.targets[s.target].label;
      if (l.rfind("rail ", 0) == 0 || l.rfind("pin ", 0) == 0) continue;
      bool thin = thinCurrent(x->t, targetCurrent(r.targets[s.target], x->c));
      EXPECT_EQ(s.thin, thin) << n.net << " onto " << l;
      EXPECT_EQ(s.cover, !thin) << n.net << " onto " << l;
    }
  }
}

}  // namespace

TEST(RouterSized, LatchRoutesSizedAndClean) { routesSizedAndClean("cml_latch"); }
TEST(RouterSized, FlipFlopRoutesSizedAndClean) { routesSizedAndClean("cml_dff"); }

// The main build's currents of the latch with their last state (the last
// proof point, hbt_bcs -40 C VEE -3.3 V, the last logic state) left out, the
// states line saying 35: the router's reader refuses it, naming that state.
TEST(RouterSized, BuiltCurrentsWithoutTheirLastStateStop) {
  auto d = tempDir();
  std::vector<std::string> kept;
  for (auto& l : readAll(rootPath("build/cml_latch/currents/currents.txt"))) {
    if (l.rfind("state 36 ", 0) == 0 || l.rfind("i 36 ", 0) == 0 || l.rfind("port 36 ", 0) == 0) continue;
    kept.push_back(l == "states 36" ? "states 35" : l);
  }
  ASSERT_EQ(std::count(kept.begin(), kept.end(), "states 35"), 1);
  std::string f = d + "/currents.txt";
  writeAll(f, kept);
  auto e = errorOf([&] { parseCurrents(f); });
  EXPECT_NE(e.find(": 1 of 6 points x 6 logic states missing: hbt_bcs/res_bcs/cap_bcs_-40C_VEE-3.3V clk0_d0_q0"),
            std::string::npos) << e;
  EXPECT_EQ(e.rfind(f + ":", 0), 0u) << e;
}

// ---- Router internals the tests may reach (router/router_impl.h)

TEST(RouterSized, ViaArraysOfANetClashWithinTheCutSpacing) {
  // pairx's P: 3-cut (2 x 2) arrays, 600 nm across: neighbouring nodes
  // (500 nm) and a diagonal neighbour clash, two tracks apart (1000 nm: 400 nm
  // between the arrays) they do not; a via does not clash with itself
  auto x = route(AGIL_CASES, "pairx");
  Router rt(x->placed, x->p, x->t, &x->c);
  const GridInfo& g = rt.grid();
  int P = rt.netId("P"), VEE = rt.netId("VEE");
  int p = g.node(6, 10);
  EXPECT_TRUE(rt.viasClash(P, p, g.node(7, 10)));
  EXPECT_TRUE(rt.viasClash(P, p, g.node(7, 11)));
  EXPECT_FALSE(rt.viasClash(P, p, g.node(8, 10)));
  EXPECT_FALSE(rt.viasClash(P, p, p));
  // one-cut vias of a thin net, 500 nm apart: 310 nm between the cuts
  EXPECT_FALSE(rt.viasClash(VEE, p, g.node(7, 10)));
}

TEST(RouterSized, ViaArraysOfOneNetKeepTheCutSpacing) {
  // a registered 3-cut Via2 array of P at (3000,5000): P's own next via may
  // not come within V2.b of its cuts one node off along a grid line (the
  // diagonal neighbours miss the arrays' empty corner); two nodes off it may
  auto x = route(AGIL_CASES, "pairx");
  Router rt(x->placed, x->p, x->t, &x->c);
  const GridInfo& g = rt.grid();
  int P = rt.netId("P");
  int p = g.node(6, 10);
  NetRoute t;
  t.net = "P";
  t.vias[1].insert(p);
  rt.registerRoute(t);
  NetRoute none;
  none.net = "P";
  for (int q : {g.node(6, 11), g.node(6, 9), g.node(7, 10), g.node(5, 10)})
    EXPECT_FALSE(rt.viaLegal(P, 1, q, none)) << g.x(q) << "," << g.y(q);
  for (int q : {g.node(6, 12), g.node(6, 8), g.node(8, 10), g.node(4, 10)})
    EXPECT_TRUE(rt.viaLegal(P, 1, q, none)) << g.x(q) << "," << g.y(q);
}

TEST(RouterSized, PairLegsShareTheLargerClass) {
  // N's leg carries 1 mA, P's 0.5 mA: both legs are routed at N's sizes
  auto x = route(casePath("sizing"), "pairx_asym", AGIL_CASES);
  const RouteResult& r = x->r;
  EXPECT_TRUE(checkRoutes(x->placed, r).empty());
  for (const char* name : {"P", "N", "XP", "XN"}) {
    EXPECT_EQ(r.classes.at(name).tracks[1], 2) << name;
    EXPECT_EQ(r.classes.at(name).cuts, 3) << name;
  }
  expectDrawnAsSized(r, x->t);
}

TEST(RouterSized, BadNodesFlagAWireOnAMetalKeptForStubsAndPads) {
  // P's class keeps Metal1 for stubs and via pads (noPlanar): a Metal1 run of P is bad
  auto x = route(AGIL_CASES, "pairx");
  Router rt(x->placed, x->p, x->t, &x->c);
  const GridInfo& g = rt.grid();
  NetRoute t;
  t.net = "P";
  int a = g.node(6, 10), b = g.node(6, 11);
  t.edges[0].insert({a, b});
  auto bad = rt.badNodes(t);
  std::set<std::pair<int, int>> s(bad.begin(), bad.end());
  EXPECT_TRUE(s.count({0, a}));
  EXPECT_TRUE(s.count({0, b}));
  t.edges[0].clear();
  t.edges[1].insert({a, b});  // on Metal2 it is not
  EXPECT_TRUE(rt.badNodes(t).empty());
}

TEST(RouterSized, BadNodesFlagALegsOwnViasTooClose) {
  // a leg not yet registered (a mirror image with a run moved): P's 3-cut
  // Via1 arrays one node apart are within V1.b of each other, both bad; two
  // nodes apart they are not; a thin one-cut via beside a class array is bad too
  auto x = route(AGIL_CASES, "pairx");
  Router rt(x->placed, x->p, x->t, &x->c);
  const GridInfo& g = rt.grid();
  int a = g.node(6, 10), b = g.node(6, 11), c = g.node(6, 12);
  NetRoute t;
  t.net = "P";
  t.vias[0] = {a, b};
  t.edges[1].insert({a, b});
  auto bad = rt.badNodes(t);
  std::set<std::pair<int, int>> s(bad.begin(), bad.end());
  for (int p : {a, b}) EXPECT_TRUE(s.count({0, p}) && s.count({1, p})) << g.x(p) << "," << g.y(p);
  t.vias[0] = {a, c};
  t.edges[1] = {{a, b}, {b, c}};
  EXPECT_TRUE(rt.badNodes(t).empty());
  t.vias[0] = {a, b};
  t.edges[1] = {{a, b}};
  t.thin = {{0, b}, {1, b}};
  bad = rt.badNodes(t);
  s = std::set<std::pair<int, int>>(bad.begin(), bad.end());
  EXPECT_TRUE(s.count({0, a}) && s.count({0, b}));
}

TEST(RouterSized, AMovedRunCarriesItsThinnessNodeByNode) {
  // N: Metal2 from T0 at (2,5) to T1 at (8,5); a thin branch from (8,5) up to
  // (8,6) and left to T2 at (5,6). The run moved one track up lands on the
  // branch: its wide current passes there, so (5..8,6) are wide now. With
  // (5..8,5) thin instead (and no branch), the moved nodes keep each their
  // own: (2..4,6) wide, (5..8,6) thin.
  Tree x;
  const GridInfo& g = x.r.grid;
  NetRoute n;
  n.net = "N";
  x.run(n, 1, x.node(2, 5), x.node(8, 5));
  x.run(n, 1, x.node(8, 5), x.node(8, 6));
  x.run(n, 1, x.node(5, 6), x.node(8, 6));
  n.stubs = {x.stub(1, x.node(2, 5), x.target("T0", "N")), x.stub(1, x.node(8, 5), x.target("T1", "N")),
             x.stub(1, x.node(5, 6), x.target("T2", "N"))};
  for (int ix = 5; ix <= 8; ++ix) n.thin.insert({1, x.node(ix, 6)});
  std::vector<int> run;
  for (int ix = 2; ix <= 8; ++ix) run.push_back(x.node(ix, 5));
  NetRoute out;
  ASSERT_TRUE(shiftRun(n, 1, run, 1, 1, 0, g, out));
  for (int ix = 2; ix <= 8; ++ix) EXPECT_FALSE(out.thin.count({1, x.node(ix, 6)})) << ix;
  NetRoute m;
  m.net = "N";
  x.run(m, 1, x.node(2, 5), x.node(8, 5));
  m.stubs = {n.stubs[0], n.stubs[1]};
  for (int ix = 5; ix <= 8; ++ix) m.thin.insert({1, x.node(ix, 5)});
  ASSERT_TRUE(shiftRun(m, 1, run, 1, 1, 0, g, out));
  for (int ix = 2; ix <= 8; ++ix) EXPECT_EQ(out.thin.count({1, x.node(ix, 6)}), ix >= 5 ? 1u : 0u) << ix;
}

TEST(RouterSized, CheckFindsOneNetsCutsTooClose) {
  // a second Via2 of P one node beside one of P's routed Via2 arrays: two
  // arrays of one net within Vn.b, which the independent check names
  auto x = route(AGIL_CASES, "pairx");
  ASSERT_TRUE(checkRoutes(x->placed, x->r).empty());
  RouteResult r = x->r;
  const GridInfo& g = r.grid;
  NetRoute* P = nullptr;
  for (auto& n : r.nets)
    if (n.net == "P") P = &n;
  ASSERT_TRUE(P && !P->vias[1].empty());
  int p = *P->vias[1].begin(), q = g.node(p % g.NX + 1, p / g.NX);
  ASSERT_TRUE(g.valid(q) && !P->vias[1].count(q));
  P->vias[1].insert(q);
  bool named = false;
  for (auto& e : checkRoutes(x->placed, r))
    named |= e.rfind("spacing: Via2 P ", 0) == 0 && e.find(" and Via2 P ") != std::string::npos;
  EXPECT_TRUE(named);
}

TEST(RouterSized, LoopCheckerSeesALoop) {
  // the checker above is no rubber stamp: P's Metal2 edge doubled on Metal3 (as Sizing.ALoopInTheWiringStops)
  auto x = route(AGIL_CASES, "pairx");
  EXPECT_TRUE(metalLoops(x->placed, x->r).empty());
  RouteResult r = x->r;
  for (auto& n : r.nets)
    if (n.net == "P") {
      auto e = *n.edges[1].begin();
      n.vias[1].insert(e.first);
      n.vias[1].insert(e.second);
      n.edges[2].insert(e);
    }
  EXPECT_FALSE(metalLoops(x->placed, r).empty());
}

TEST(RouterSized, ViaArrayKeepsTheCutSpacingToAnotherCut) {
  // P's 3-cut Via1 array at (3000,5000) spans (2950..3550)^2; a device cut
  // 100 nm right of it forbids the via there, 230 nm right does not
  for (int gap : {100, 230}) {
    auto x = route(AGIL_CASES, "pairx");
    x->placed.shapes.push_back({Layer::Via1, mkbox(3550 + gap, 4950, 3740 + gap, 5140), "P", -1, ""});
    Router rt(x->placed, x->p, x->t, &x->c);
    NetRoute none;
    none.net = "P";
    EXPECT_EQ(rt.viaLegal(rt.netId("P"), 0, rt.grid().node(6, 10), none), gap > 220) << gap;
  }
}

TEST(RouterSized, ThinStubIsRegisteredThin) {
  // a thin stub of sized P at (3000,5000) on Metal1 keeps VEE's Metal1 off by
  // the template's width only; a wide one by P's Metal1 via pad
  auto x = route(AGIL_CASES, "pairx");
  for (bool thin : {true, false}) {
    Router rt(x->placed, x->p, x->t, &x->c);
    const GridInfo& g = rt.grid();
    int p = g.node(6, 10), ra = -1;
    for (size_t i = 0; i < rt.res.targets.size(); ++i)
      if (rt.res.targets[i].label == "RA.1") ra = static_cast<int>(i);
    NetRoute t;
    t.net = "P";
    Stub s{0, p, ra, 0, mkbox(g.x(p), g.y(p), g.x(p) + 1, g.y(p) + 1), g.x(p), g.y(p), g.x(p), g.y(p)};
    s.thin = thin;
    t.stubs = {s};
    if (thin) t.thin.insert({0, p});
    rt.registerRoute(t);
    EXPECT_EQ(rt.wireLegal(rt.netId("VEE"), 0, g.node(6, 11), -1), thin) << thin;
  }
}

TEST(RouterSized, RailStubNeverCoversTheRail) {
  // branch: sized GND reaches its rail (y 20250..21750) by a 250 nm stub from
  // (3500,20000); registered, it keeps VEE off only near the stub, not all
  // along the rail (as a covering stub would span the whole rail)
  auto x = route(casePath("sizing"), "branch");
  Router rt(x->placed, x->p, x->t, &x->c);
  const GridInfo& g = rt.grid();
  int rail = -1;
  for (size_t i = 0; i < rt.res.targets.size(); ++i)
    if (rt.res.targets[i].label == "rail GND") rail = static_cast<int>(i);
  int p = g.node(7, 40);
  ASSERT_EQ(g.y(p), 20000);
  NetRoute t;
  t.net = "GND";
  Stub s{0, p, rail, 250, mkbox(3400, 20000, 3600, 20250), 3500, 20000, 3500, 20250};
  s.term = rt.res.targets[rail].shapes[0].second;
  t.stubs = {s};
  rt.registerRoute(t);
  EXPECT_TRUE(rt.wireLegal(rt.netId("VEE"), 0, g.node(20, 39), -1));
}
