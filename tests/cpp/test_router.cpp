// Router: a detour around an obstacle, mirrored pairs with zero mismatch
// (also when both legs cross the axis), and the result's own check.
#include <gtest/gtest.h>

#include <set>
#include <tuple>

#include "helpers.h"
#include "parsers/currents.h"
#include "parsers/rules.h"
#include "placer/placer.h"
#include "router/router.h"
#include "writer/layout_writer.h"

using namespace agil;
using namespace agil_test;

namespace {

struct Routed {
  Netlist n;
  Place p;
  Template t;
  Footprints f;
  Placed placed;
  Currents c;
  RouteResult r;
};

// heap-held: Placed points into the netlist and footprints; currents: a
// currents file to size the wires for ("": every wire thin)
std::unique_ptr<Routed> route(const std::string& cell, const std::string& currents = "") {
  auto x = std::make_unique<Routed>();
  x->n = parseNetlist(casePath(cell + ".spice"));
  x->p = parsePlace(casePath(cell + ".place"));
  x->t = parseTemplate(casePath("slice.tmpl"));
  x->f = parseFootprints(casePath("fp.txt"));
  checkPlace(x->p, x->n, x->t);
  x->placed = placeCell(x->n, x->p, x->t, x->f);
  if (!currents.empty()) x->c = parseCurrents(currents);
  x->r = routeCell(x->placed, x->p, x->t, currents.empty() ? nullptr : &x->c);
  return x;
}

const NetRoute& net(const RouteResult& r, const std::string& name) {
  for (auto& n : r.nets)
    if (n.net == name) return n;
  throw std::runtime_error("net " + name + " not routed");
}

}  // namespace

TEST(Router, DetourAroundAnObstacle) {
  auto x = route("obst");
  const RouteResult& r = x->r;
  EXPECT_TRUE(checkRoutes(x->placed, r).empty());
  // pin A (3000,3000) to RW.1 (3020..3980 x 8570..8870): 5500 apart straight,
  // but RW's footprint walls off x 1000..6000 at y 6500..7500 on Metal1-3
  long long len = net(r, "A").length(r.grid.g);
  EXPECT_GT(len, 5500 + 2 * 2000);
  Box wall = mkbox(1000, 6500, 6000, 7500);
  for (auto& s : drawRoutes(r)) {
    int m = metalIndex(s.layer);
    if (m < 0) continue;
    EXPECT_FALSE(overlaps(grown(wall, rules::spacing(m, true)), s.box))
        << s.net << " " << layerName(s.layer) << " " << X0(s.box) << "," << Y0(s.box);
  }
  // the rail nets reach their rails: VEE from the tap
  EXPECT_GT(net(r, "VEE").length(r.grid.g), 0);
}

TEST(Router, MirroredPairHasZeroMismatch) {
  auto x = route("pairx");
  const RouteResult& r = x->r;
  EXPECT_TRUE(checkRoutes(x->placed, r).empty());
  EXPECT_TRUE(r.notes.empty());
  const NetRoute& p = net(r, "P");
  const NetRoute& n = net(r, "N");
  EXPECT_EQ(p.length(r.grid.g), n.length(r.grid.g));
  // N is P's mirror image, edge for edge
  for (int m = 0; m < 3; ++m) {
    std::set<std::pair<int, int>> mirrored;
    for (auto& e : p.edges[m]) {
      int a = r.grid.mirror(e.first), b = r.grid.mirror(e.second);
      mirrored.insert({std::min(a, b), std::max(a, b)});
    }
    EXPECT_EQ(mirrored, n.edges[m]) << "metal " << m + 1;
  }
}

TEST(Router, CrossingPairStaysEqual) {
  // XP and XN both cross the axis: the mirror image collides and is moved to
  // a parallel track; the legs stay equal
  auto x = route("pairx");
  const RouteResult& r = x->r;
  const NetRoute& p = net(r, "XP");
  const NetRoute& n = net(r, "XN");
  EXPECT_EQ(p.length(r.grid.g), n.length(r.grid.g));
  auto crosses = [&](const NetRoute& nr) {
    bool left = false, right = false;
    for (int m = 0; m < 3; ++m)
      for (auto& e : nr.edges[m]) {
        left |= r.grid.x(e.first) < r.grid.W / 2;
        right |= r.grid.x(e.second) > r.grid.W / 2;
      }
    return left && right;
  };
  EXPECT_TRUE(crosses(p));
  EXPECT_TRUE(crosses(n));
  bool differs = false;  // not a plain mirror: that would overlap P
  for (int m = 0; m < 3; ++m)
    for (auto& e : p.edges[m]) {
      int a = r.grid.mirror(e.first), b = r.grid.mirror(e.second);
      differs |= !n.edges[m].count({std::min(a, b), std::max(a, b)});
    }
  EXPECT_TRUE(differs);
}

TEST(Router, LayoutTextFollowsTheFormat) {
  auto x = route("pairx");
  std::string text = layoutText(x->placed, x->r);
  std::istringstream in(text);
  std::string line;
  std::getline(in, line);
  EXPECT_EQ(line, "cell pairx 14000 21000");
  std::getline(in, line);
  EXPECT_EQ(line, "inst RA rppd 3000 9000 R0 w=1u l=0.9u b=0");
  std::getline(in, line);
  EXPECT_EQ(line, "inst RB rppd 11000 9000 MY w=1u l=0.9u b=0");
  std::getline(in, line);
  EXPECT_EQ(line, "inst RT ptap1 6610 4500 R0");
  EXPECT_NE(text.find("pin Metal1 0 20250 14000 21750 GND\n"), std::string::npos);
  EXPECT_NE(text.find("pin Metal1 0 -750 14000 750 VEE\n"), std::string::npos);
  EXPECT_NE(text.find("pin Metal3 0 1750 14000 2250 VB\n"), std::string::npos);
  EXPECT_NE(text.find("pin Metal2 2355 2855 2645 3145 P\n"), std::string::npos);
  EXPECT_NE(text.find("\nroute P Metal"), std::string::npos);
  EXPECT_NE(text.find("\nshape Via1 "), std::string::npos);
}

TEST(Router, CheckFindsAShort) {
  // the result check is not a rubber stamp: plant N's wire onto P's
  auto x = route("pairx");
  RouteResult r = x->r;
  for (auto& n : r.nets)
    if (n.net == "N") n.edges[1] = net(r, "P").edges[1];
  auto problems = checkRoutes(x->placed, r);
  ASSERT_FALSE(problems.empty());
  EXPECT_NE(problems[0].find("spacing"), std::string::npos);
}

TEST(Sizing, TracksCutsAndSpansAtTheirLimits) {
  Template t = parseTemplate(casePath("slice.tmpl"));
  // Metal1: 200 nm carries the narrow range's 0.36 mA, 700 nm 1 mA/um x 0.7 um
  EXPECT_EQ(tracksFor(t, 0, 0.36e-3), 1);
  EXPECT_EQ(tracksFor(t, 0, 0.3601e-3), 2);
  EXPECT_EQ(tracksFor(t, 0, 0.70e-3), 2);
  EXPECT_EQ(tracksFor(t, 0, 0.7001e-3), 3);
  // Metal2 and Metal3: 0.6 mA narrow, 2 mA/um wider
  for (int m : {1, 2}) {
    EXPECT_EQ(tracksFor(t, m, 0.60e-3), 1);
    EXPECT_EQ(tracksFor(t, m, 0.6001e-3), 2);
    EXPECT_EQ(tracksFor(t, m, 1.40e-3), 2);
    EXPECT_EQ(tracksFor(t, m, 1.4001e-3), 3);
  }
  EXPECT_EQ(cutsFor(0.40e-3), 1);
  EXPECT_EQ(cutsFor(0.4001e-3), 2);
  EXPECT_EQ(cutsFor(1.20e-3), 3);
  EXPECT_EQ(cutsFor(1.2001e-3), 4);
  GridInfo g;
  EXPECT_EQ(wireSpan(g, 1, 1, 1), std::make_pair(-100, 100));
  EXPECT_EQ(wireSpan(g, 1, 2, 1), std::make_pair(-100, 600));   // two tracks: this one and the next
  EXPECT_EQ(wireSpan(g, 1, 2, -1), std::make_pair(-600, 100));  // the mirror image
  EXPECT_EQ(wireSpan(g, 1, 3, 1), std::make_pair(-600, 600));
  // an array of 3 cuts: minimum cuts, V1.b apart
  auto cuts = arrayCuts(0, 0, 3);
  ASSERT_EQ(cuts.size(), 3u);
  for (size_t i = 0; i < cuts.size(); ++i) {
    EXPECT_EQ(X1(cuts[i]) - X0(cuts[i]), rules::kCut);
    for (size_t j = i + 1; j < cuts.size(); ++j) {
      EXPECT_FALSE(overlaps(grown(cuts[i], rules::kCutSpace - 1), cuts[j]));
      EXPECT_TRUE(overlaps(grown(cuts[i], rules::kCutSpace + 1), cuts[j]));
    }
  }
}

TEST(Sizing, RoutesCarryTheirCurrent) {
  // RA and RB carry 1.0 mA (pairx.currents): their nets get two-track Metal2
  // and Metal3 wires, three-cut via arrays and no Metal1 runs
  auto x = route("pairx", casePath("pairx.currents"));
  const RouteResult& r = x->r;
  EXPECT_TRUE(checkRoutes(x->placed, r).empty());
  for (const char* name : {"P", "N", "XP", "XN"}) {
    const NetClass& c = r.classes.at(name);
    EXPECT_EQ(c.tracks[1], 2) << name;
    EXPECT_EQ(c.cuts, 3) << name;
    EXPECT_TRUE(c.noPlanar[0]) << name;
    const NetRoute& n = net(r, name);
    EXPECT_TRUE(n.edges[0].empty()) << name;
    for (int v = 0; v < 2; ++v)
      for (int p : n.vias[v]) EXPECT_EQ(n.cuts[v].at(p), 3) << name << " via at " << p;
    for (int m = 1; m < 3; ++m)
      for (auto& e : n.edges[m]) EXPECT_EQ(n.width[m].at(e), 700) << name;
  }
  EXPECT_EQ(r.classes.at("P").dir, 1);
  EXPECT_EQ(r.classes.at("N").dir, -1);
  // the drawn legs are mirror images, shape for shape
  std::multiset<std::tuple<int, int, int, int, int>> p, n;
  for (auto& s : drawRoutes(r)) {
    if (s.net == "P") p.insert({static_cast<int>(s.layer), r.grid.W - X1(s.box), Y0(s.box), r.grid.W - X0(s.box), Y1(s.box)});
    if (s.net == "N") n.insert({static_cast<int>(s.layer), X0(s.box), Y0(s.box), X1(s.box), Y1(s.box)});
  }
  EXPECT_EQ(p, n);
}

TEST(Sizing, MissingCurrentOrKclMissStops) {
  auto d = tempDir();
  const std::string src = casePath("pairx.currents");
  auto lines = readAll(src);
  std::vector<std::string> cut;  // RA.1 left out everywhere
  for (auto& l : lines)
    if (l.rfind("i 1 RA 1 ", 0) != 0 && l.rfind("i 2 RA 1 ", 0) != 0 && l.rfind("max RA 1 ", 0) != 0) cut.push_back(l);
  writeAll(d + "/cut.currents", cut);
  EXPECT_EQ(errorOf([&] { route("pairx", d + "/cut.currents"); }), "agil: " + d + "/cut.currents: no current of terminal RA.1");
  for (auto& l : lines) {  // RA drains half of what it takes in state 1: XN's currents do not add up
    if (l == "i 1 RA 2 -1.000000e-03") l = "i 1 RA 2 -0.500000e-03";
    if (l == "max RA 2 1.000000e-03") l = "max RA 2 0.500000e-03";
  }
  writeAll(d + "/kcl.currents", lines);
  auto e = errorOf([&] { route("pairx", d + "/kcl.currents"); });
  EXPECT_NE(e.find("net XN: its terminal currents do not sum to zero in state 1"), std::string::npos) << e;
}

TEST(Sizing, ALoopInTheWiringStops) {
  auto x = route("pairx", casePath("pairx.currents"));
  RouteResult r = x->r;
  for (auto& n : r.nets)
    if (n.net == "P" && !n.edges[1].empty()) {  // a second way between the ends of one Metal2 edge, on Metal3
      auto e = *n.edges[1].begin();
      n.vias[1].insert(e.first);
      n.vias[1].insert(e.second);
      n.edges[2].insert(e);
    }
  EXPECT_EQ(errorOf([&] { sizeRoutes(r, x->p, x->c, x->t); }),
            "agil: net P: its routed wiring has a loop; its currents cannot be split");
}

TEST(Sizing, APairLegThinOnItsOwnIsRoutedForItsMirror) {
  // P's leg carries 0.1 mA, N's 1.0 mA in the one state: P's branches would be
  // thin on their own, but N is routed as P's mirror image, so both are wide
  auto x = route("pairx", casePath("sizing/pairx_thin_p.currents"));
  const RouteResult& r = x->r;
  EXPECT_TRUE(checkRoutes(x->placed, r).empty());
  for (const char* name : {"P", "N", "XP", "XN"}) EXPECT_TRUE(net(r, name).thin.empty()) << name;
  for (const char* name : {"P", "N"}) {  // mirror images: each leg the larger size of the two
    const NetRoute& n = net(r, name);
    for (int v = 0; v < 2; ++v)
      for (int p : n.vias[v]) EXPECT_EQ(n.cuts[v].at(p), 3) << name;
  }
}

TEST(Sizing, AWideNetKeepsItsFloor) {
  // pairx with `wide P 2 4`: P's Metal2/Metal3 wires at least 2 tracks and its
  // vias at least 4 cuts, though its current asks for less; N, its pair, the
  // same class (the legs stay alike), and XP without a wide line as before
  std::string d = tempDir();
  auto lines = readAll(casePath("pairx.place"));
  lines.push_back("wide P 2 4");
  writeAll(d + "/pairx.place", lines);
  Netlist n = parseNetlist(casePath("pairx.spice"));
  Place p = parsePlace(d + "/pairx.place");
  Template t = parseTemplate(casePath("slice.tmpl"));
  Footprints f = parseFootprints(casePath("fp.txt"));
  checkPlace(p, n, t);
  Placed placed = placeCell(n, p, t, f);
  Currents c = parseCurrents(casePath("pairx.currents"));
  RouteResult r = routeCell(placed, p, t, &c);
  EXPECT_TRUE(checkRoutes(placed, r).empty());
  ASSERT_TRUE(r.classes.count("P"));
  EXPECT_GE(r.classes.at("P").tracks[1], 2);
  EXPECT_GE(r.classes.at("P").cuts, 4);
  EXPECT_EQ(r.classes.at("N").cuts, r.classes.at("P").cuts);
  const NetRoute& pn = net(r, "P");
  for (int m : {1, 2})
    for (auto& [e, w] : pn.width[m])
      if (!pn.thinEdge(m, e)) EXPECT_GE(w, wireWidth(t, m, 2)) << "metal " << m + 1;
  for (int v = 0; v < 2; ++v)
    for (auto& [node, k] : pn.cuts[v])
      if (!pn.thinVia(v, node)) EXPECT_GE(k, 4);
}
