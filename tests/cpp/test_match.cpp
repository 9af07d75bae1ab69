// The match check: tolerance min(500 nm, 1 % of the shorter leg) floored,
// at tolerance passes and 1 nm past fails in both orders, the worst pair is
// the one reported, and `agil match` re-measures a layout.txt.
#include <gtest/gtest.h>

#include "helpers.h"
#include "writer/match.h"

using namespace agil;
using namespace agil_test;

namespace {

// a layout.txt whose legs have the given lengths (split over two segments)
std::string legs(const std::string& dir, const std::vector<std::pair<std::string, long>>& nets) {
  std::vector<std::string> lines{"cell t 100000 21000"};
  for (auto& [n, len] : nets) {
    lines.push_back("route " + n + " Metal2 0 1000 " + std::to_string(len / 2) + " 1000");
    lines.push_back("route " + n + " Metal1 0 0 0 " + std::to_string(len - len / 2));
  }
  writeAll(dir + "/layout.txt", lines);
  return dir + "/layout.txt";
}

std::vector<PairMatch> measure(const std::string& dir, long p, long n) {
  return measurePairs(parseLayoutFile(legs(dir, {{"P", p}, {"N", n}})), {{"P", "N", 1}});
}

}  // namespace

TEST(Match, Tolerance) {
  EXPECT_EQ(matchTolerance(100000, 100500), 500);
  EXPECT_EQ(matchTolerance(100500, 100000), 500);
  EXPECT_EQ(matchTolerance(20050, 20251), 200);  // 1 % of the shorter, floored
  EXPECT_EQ(matchTolerance(20251, 20050), 200);
  EXPECT_EQ(matchTolerance(0, 10), 0);
}

TEST(Match, AtToleranceAndOnePast500Cap) {
  auto d = tempDir();
  for (bool pLonger : {false, true}) {
    auto at = pLonger ? measure(d, 100500, 100000) : measure(d, 100000, 100500);
    EXPECT_TRUE(at[0].pass) << pLonger;
    EXPECT_EQ(at[0].mismatch, 500);
    EXPECT_EQ(at[0].tol, 500);
    auto past = pLonger ? measure(d, 100501, 100000) : measure(d, 100000, 100501);
    EXPECT_FALSE(past[0].pass) << pLonger;
  }
}

TEST(Match, AtToleranceAndOnePastOnePercent) {
  // 1 % of the shorter leg 20050 is 200.5: floored to 200; taken from the
  // longer leg it would be 202 and the 201 nm case would wrongly pass
  auto d = tempDir();
  for (bool pLonger : {false, true}) {
    auto at = pLonger ? measure(d, 20250, 20050) : measure(d, 20050, 20250);
    EXPECT_TRUE(at[0].pass) << pLonger;
    EXPECT_EQ(at[0].tol, 200);
    auto past = pLonger ? measure(d, 20251, 20050) : measure(d, 20050, 20251);
    EXPECT_FALSE(past[0].pass) << pLonger;
    EXPECT_EQ(past[0].mismatch, 201);
    EXPECT_EQ(matchText(past), std::string("pair P N len ") + (pLonger ? "20251 20050" : "20050 20251") +
                                   " mismatch 201 tol 200 FAIL\n");
  }
}

TEST(Match, WorstPairIsReported) {
  // A: 300 over a 200 tolerance (P longer); B: 450 over 200 (N longer); C passes
  auto d = tempDir();
  auto f = legs(d, {{"AP", 20300}, {"AN", 20000}, {"BP", 20000}, {"BN", 20450}, {"CP", 20000}, {"CN", 20100}});
  LayoutFile lf = parseLayoutFile(f);
  std::vector<PairLine> order1{{"AP", "AN", 1}, {"BP", "BN", 2}, {"CP", "CN", 3}};
  std::vector<PairLine> order2{{"CP", "CN", 1}, {"BP", "BN", 2}, {"AP", "AN", 3}};
  for (auto* order : {&order1, &order2}) {
    auto m = measurePairs(lf, *order);
    const PairMatch* w = worstPair(m);
    ASSERT_NE(w, nullptr);
    EXPECT_EQ(w->p, "BP");
  }
  // and swapped legs inside the pairs: still B
  f = legs(d, {{"AP", 20000}, {"AN", 20300}, {"BP", 20450}, {"BN", 20000}, {"CP", 20100}, {"CN", 20000}});
  auto m = measurePairs(parseLayoutFile(f), order1);
  ASSERT_NE(worstPair(m), nullptr);
  EXPECT_EQ(worstPair(m)->p, "BP");
  EXPECT_TRUE(m[2].pass);
}

TEST(Match, LegWithoutRoutesCannotBeChecked) {
  auto d = tempDir();
  LayoutFile lf = parseLayoutFile(legs(d, {{"P", 1000}}));
  EXPECT_EQ(errorOf([&] { measurePairs(lf, {{"P", "N", 1}}); }),
            "agil: " + d + "/layout.txt: no route lines for net N of pair P N");
}

TEST(MatchCli, RemeasuresAPlantedLongerLeg) {
  // route the test cell with the binary, then plant extra length on N in a copy
  auto d = tempDir();
  std::string args = "layout --netlist " + casePath("pairx.spice") + " --place " + casePath("pairx.place") +
                     " --template " + casePath("slice.tmpl") + " --footprints " + casePath("fp.txt") +
                     " --currents " + casePath("pairx.currents") + " --out " + d +
                     "/layout.txt --match " + d + "/match.txt";
  AgilRun r = runAgil(args, d);
  ASSERT_EQ(r.rc, 0) << r.err;
  auto m = measurePairs(parseLayoutFile(d + "/layout.txt"), parsePlace(casePath("pairx.place")).pairs);
  ASSERT_EQ(m.size(), 2u);
  EXPECT_EQ(m[0].mismatch, 0);
  EXPECT_EQ(m[1].mismatch, 0);
  EXPECT_EQ(readAll(d + "/match.txt").size(), 2u);
  long tol = m[0].tol;
  ASSERT_GT(tol, 0);
  auto lines = readAll(d + "/layout.txt");
  auto at = lines, past = lines;
  at.push_back("route N Metal2 0 0 " + std::to_string(tol) + " 0");
  past.push_back("route N Metal2 0 0 " + std::to_string(tol + 1) + " 0");
  writeAll(d + "/at.txt", at);
  writeAll(d + "/past.txt", past);
  AgilRun ok = runAgil("match " + d + "/at.txt " + casePath("pairx.place"), d);
  EXPECT_EQ(ok.rc, 0) << ok.err;
  EXPECT_NE(ok.out.find("pair P N len"), std::string::npos);
  AgilRun bad = runAgil("match " + d + "/past.txt " + casePath("pairx.place"), d);
  EXPECT_EQ(bad.rc, 1);
  EXPECT_EQ(bad.err.rfind("agil: pair P N mismatch " + std::to_string(tol + 1) + " nm > tolerance", 0), 0u) << bad.err;
}
