// Length balancing (specification 5.4): a pair whose terminals are not
// mirror images is routed leg by leg, comes out unequal, and gets U bumps
// on its shorter leg until the mismatch is within the match tolerance; the
// bump depths for every length to add.
#include <gtest/gtest.h>

#include "helpers.h"
#include "parsers/layoutfile.h"
#include "placer/placer.h"
#include "router/router.h"
#include "writer/atomic.h"
#include "writer/layout_writer.h"
#include "writer/match.h"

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

std::unique_ptr<Routed> route(const std::string& cell) {
  auto x = std::make_unique<Routed>();
  x->n = parseNetlist(casePath(cell + ".spice"));
  x->p = parsePlace(casePath(cell + ".place"));
  x->t = parseTemplate(casePath("slice.tmpl"));
  x->f = parseFootprints(casePath("fp.txt"));
  checkPlace(x->p, x->n, x->t);
  x->placed = placeCell(x->n, x->p, x->t, x->f);
  x->r = routeCell(x->placed, x->p, x->t, nullptr);
  return x;
}

const NetRoute& net(const RouteResult& r, const std::string& name) {
  for (auto& n : r.nets)
    if (n.net == name) return n;
  throw std::runtime_error("net " + name + " not routed");
}

long long sum(const std::vector<int>& d) {
  long long s = 0;
  for (int x : d) s += 2LL * x;
  return s;
}

}  // namespace

TEST(Balance, BumpDepthsForEveryLength) {
  // a bump adds 500 nm at least: under 495 (250 x 2 less 5) none fits
  EXPECT_TRUE(bumpDepths(494).empty());
  EXPECT_EQ(bumpDepths(495), std::vector<int>({250}));
  EXPECT_EQ(bumpDepths(500), std::vector<int>({250}));
  EXPECT_EQ(bumpDepths(1000), std::vector<int>({500}));
  EXPECT_EQ(bumpDepths(1004), std::vector<int>({500}));                // within 5 nm
  EXPECT_EQ(bumpDepths(1005), std::vector<int>({255, 250}));           // one bump more past 1000
  EXPECT_EQ(bumpDepths(2000), std::vector<int>({500, 500}));
  EXPECT_EQ(bumpDepths(2005), std::vector<int>({335, 335, 335}));
  // every length from 495 to 12000: depths 250..500 on the 5 nm grid, total within 5 nm
  for (long long add = 495; add <= 12000; ++add) {
    auto d = bumpDepths(add);
    ASSERT_FALSE(d.empty()) << add;
    for (int x : d) {
      EXPECT_GE(x, 250) << add;
      EXPECT_LE(x, 500) << add;
      EXPECT_EQ(x % 5, 0) << add;
    }
    EXPECT_LE(std::llabs(sum(d) - add), 5) << add;
    EXPECT_EQ(d.size(), static_cast<size_t>((sum(d) + 999) / 1000)) << add;  // as few as add needs
  }
}

TEST(Balance, UnequalLegsGetAMeanderOnTheShorterOne) {
  auto x = route("bal");
  const RouteResult& r = x->r;
  EXPECT_TRUE(checkRoutes(x->placed, r).empty());
  const NetRoute& p = net(r, "P");
  const NetRoute& n = net(r, "N");
  // N's pin is on a far track: without bumps P would be the shorter leg by
  // far more than the tolerance
  long long bare = p.length(r.grid.g) - sum([&] {
                     std::vector<int> d;
                     for (auto& b : p.bumps) d.push_back(b.depth);
                     return d;
                   }());
  EXPECT_GT(n.length(r.grid.g) - bare, 1000);
  EXPECT_FALSE(p.bumps.empty());
  EXPECT_TRUE(n.bumps.empty());
  long long lp = p.length(r.grid.g), ln = n.length(r.grid.g);
  EXPECT_LE(std::llabs(lp - ln), matchTolerance(lp, ln));
  for (auto& b : p.bumps) {
    EXPECT_GE(b.depth, 250);
    EXPECT_LE(b.depth, 500);
    EXPECT_TRUE(p.edges[b.m].count(b.e));  // the bumped edge stays in the tree
  }
}

TEST(Balance, TheWrittenRouteLinesMeasureTheBalancedLegs) {
  // the match check reads layout.txt's route lines: the bumps' segments are there
  auto x = route("bal");
  std::string dir = tempDir(), path = dir + "/layout.txt";
  AtomicFile f(path);
  f.write(layoutText(x->placed, x->r));
  f.commit();
  auto m = measurePairs(parseLayoutFile(path), x->p.pairs);
  ASSERT_EQ(m.size(), 1u);
  EXPECT_EQ(m[0].lenP, net(x->r, "P").length(x->r.grid.g));
  EXPECT_EQ(m[0].lenN, net(x->r, "N").length(x->r.grid.g));
  EXPECT_TRUE(m[0].pass);
  // the U is drawn: a Metal box off the grid lines by the bump's depth
  const Bump& b = net(x->r, "P").bumps.front();
  auto seg = bumpSegments(x->r.grid, b)[1];
  bool drawn = false;
  for (auto& s : drawRoutes(x->r))
    drawn |= s.net == "P" && X0(s.box) <= std::min(seg[0], seg[2]) && X1(s.box) >= std::max(seg[0], seg[2]) &&
             Y0(s.box) <= std::min(seg[1], seg[3]) && Y1(s.box) >= std::max(seg[1], seg[3]);
  EXPECT_TRUE(drawn);
}

TEST(Balance, ABalancedLegOneNmPastTheToleranceFails) {
  // F5's kind on a balanced pair: after the meanders, one more nm than the
  // tolerance leaves on the longer leg fails the match check, the tolerance itself passes
  auto x = route("bal");
  std::string dir = tempDir(), path = dir + "/layout.txt";
  AtomicFile f(path);
  f.write(layoutText(x->placed, x->r));
  f.commit();
  LayoutFile lf = parseLayoutFile(path);
  auto m0 = measurePairs(lf, x->p.pairs)[0];
  const std::string longer = m0.lenP >= m0.lenN ? "P" : "N";
  for (long long extra : {m0.tol - m0.mismatch, m0.tol - m0.mismatch + 1}) {
    LayoutFile g = lf;
    for (auto& rl : g.routes)
      if (rl.net == longer) {
        (rl.x1 != rl.x0 ? (rl.x1 > rl.x0 ? rl.x1 : rl.x0) : (rl.y1 > rl.y0 ? rl.y1 : rl.y0)) += static_cast<int>(extra);
        break;
      }
    auto m = measurePairs(g, x->p.pairs)[0];
    EXPECT_EQ(m.mismatch, m0.mismatch + extra);
    EXPECT_EQ(m.pass, extra == m0.tol - m0.mismatch) << extra;
  }
}
