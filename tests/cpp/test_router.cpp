// Router: a detour around an obstacle, mirrored pairs with zero mismatch
// (also when both legs cross the axis), and the result's own check.
#include <gtest/gtest.h>

#include "helpers.h"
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
  RouteResult r;
};

// heap-held: Placed points into the netlist and footprints
std::unique_ptr<Routed> route(const std::string& cell) {
  auto x = std::make_unique<Routed>();
  x->n = parseNetlist(casePath(cell + ".spice"));
  x->p = parsePlace(casePath(cell + ".place"));
  x->t = parseTemplate(casePath("slice.tmpl"));
  x->f = parseFootprints(casePath("fp.txt"));
  checkPlace(x->p, x->n, x->t);
  x->placed = placeCell(x->n, x->p, x->t, x->f);
  x->r = routeCell(x->placed, x->p, x->t);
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
