// The agil command line: every kind of bad input stops with file:line on
// stderr, a non-zero exit and no output file (not even a temporary one).
#include <gtest/gtest.h>

#include "helpers.h"

using namespace agil_test;

namespace {

struct Files {
  std::string spice = casePath("pairx.spice"), place = casePath("pairx.place"), tmpl = casePath("slice.tmpl"),
              fp = casePath("fp.txt"), currents = casePath("pairx.currents");
};

// runs `agil layout` writing into a fresh `out` folder under dir
AgilRun layout(const Files& f, const std::string& out) {
  fs::create_directories(out);
  return runAgil("layout --netlist " + f.spice + " --place " + f.place + " --template " + f.tmpl + " --footprints " +
                     f.fp + " --currents " + f.currents + " --out " + out + "/layout.txt --match " + out + "/match.txt",
                 out);
}

void expectStopped(const AgilRun& r, const std::string& out, const std::string& errStart) {
  EXPECT_EQ(r.rc, 1);
  EXPECT_EQ(r.err.rfind(errStart, 0), 0u) << r.err;
  EXPECT_TRUE(listDir(out).empty()) << "left behind: " << (listDir(out).empty() ? "" : listDir(out)[0]);
}

}  // namespace

TEST(Cli, GoodRunWritesBothFilesAndNothingElse) {
  auto d = tempDir();
  AgilRun r = layout(Files(), d + "/out");
  EXPECT_EQ(r.rc, 0) << r.err;
  EXPECT_EQ(listDir(d + "/out"), (std::vector<std::string>{"layout.txt", "match.txt"}));
}

TEST(Cli, BadNetlist) {
  auto d = tempDir();
  Files f;
  f.spice = edited(f.spice, d, 4, "X1 P XN sub! rppd w=1u l=0.9u");
  expectStopped(layout(f, d + "/out"), d + "/out", f.spice + ":4: unknown device X1");
  f.spice = edited(casePath("pairx.spice"), d, 0, "", 7);
  expectStopped(layout(f, d + "/out"), d + "/out", f.spice + ":3: .subckt pairx has no .ends");
}

TEST(Cli, BadPlacement) {
  auto d = tempDir();
  Files f;
  f.place = edited(f.place, d, 7, "place RT t 0.5 sideways");
  expectStopped(layout(f, d + "/out"), d + "/out", f.place + ":7: unknown keyword sideways");
  f.place = edited(casePath("pairx.place"), d, 10, "pair XP Q");
  expectStopped(layout(f, d + "/out"), d + "/out", f.place + ":10: unmatched pair XP Q");
}

TEST(Cli, BadTemplate) {
  auto d = tempDir();
  Files f;
  f.tmpl = edited(f.tmpl, d, 6, "column_pitch 7k");
  expectStopped(layout(f, d + "/out"), d + "/out", f.tmpl + ":6: column_pitch: 7k is not a number");
}

TEST(Cli, BadFootprints) {
  auto d = tempDir();
  Files f;
  f.fp = edited(f.fp, d, 0, "", 7);
  expectStopped(layout(f, d + "/out"), d + "/out", f.fp + ":4: footprint rppd b=0 l=0.9u w=1u has no end");
}

TEST(Cli, PlacementThatDoesNotFit) {
  auto d = tempDir();
  Files f;
  f.place = edited(f.place, d, 4, "row t y 20500");
  expectStopped(layout(f, d + "/out"), d + "/out", f.place + ":7: RT: bbox");
}

TEST(Cli, UnroutableNet) {
  // the wall across the whole cell on Metal1-3 cuts pin A off from RW
  auto d = tempDir();
  Files f;
  f.spice = casePath("obst.spice");
  f.place = casePath("obst.place");
  f.currents = casePath("obst.currents");
  f.fp = edited(f.fp, d, 23, "shape Metal1 -5000 -2500 8000 -1500 -");
  f.fp = edited(f.fp, d, 24, "shape Metal2 -5000 -2500 8000 -1500 -");
  f.fp = edited(f.fp, d, 25, "shape Metal3 -5000 -2500 8000 -1500 -");
  expectStopped(layout(f, d + "/out"), d + "/out", "agil: routing failed: pass 1: net ");
}

TEST(Cli, BadOrMissingCurrents) {
  auto d = tempDir();
  Files f;
  f.currents = edited(f.currents, d, 11, "i 1 RA 2 -1.0e-03 A");
  expectStopped(layout(f, d + "/out"), d + "/out", f.currents + ":11: expected cell, netlist, points, logic, states, state, i, port");
  f.currents = casePath("obst.currents");  // measured on another cell
  expectStopped(layout(f, d + "/out"), d + "/out",
                "agil: " + casePath("obst.currents") + ": currents of cell obst, not of pairx");
  fs::create_directories(d + "/out");
  AgilRun r = runAgil("layout --netlist " + f.spice + " --place " + f.place + " --template " + f.tmpl +
                          " --footprints " + f.fp + " --out " + d + "/out/layout.txt --match " + d + "/out/match.txt",
                      d + "/out");
  expectStopped(r, d + "/out", "agil: layout needs --currents");
}

TEST(Cli, PairPastToleranceWritesOnlyMatch) {
  // N's pin not at P's mirror position: the legs are routed apart and differ
  auto d = tempDir();
  Files f;
  f.place = edited(f.place, d, 12, "pin N  Metal2 12500 3000");
  std::string out = d + "/out";
  AgilRun r = layout(f, out);
  EXPECT_EQ(r.rc, 1);
  EXPECT_EQ(r.err.find("agil: note: pair P N: terminals are not mirror images"), 0u) << r.err;
  EXPECT_NE(r.err.find("agil: pair P N mismatch "), std::string::npos) << r.err;
  EXPECT_EQ(listDir(out), (std::vector<std::string>{"match.txt"}));
  auto m = readAll(out + "/match.txt");
  ASSERT_EQ(m.size(), 2u);
  EXPECT_NE(m[0].find(" FAIL"), std::string::npos);
}

TEST(Cli, DevicesStopsWithoutOutput) {
  auto d = tempDir();
  std::string bad = edited(casePath("pairx.spice"), d, 4, "RA P XN sub! rppd w=1u l=0.9u b=x");
  fs::create_directories(d + "/out");
  AgilRun r = runAgil("devices " + bad + " --out " + d + "/out/devices.txt", d + "/out");
  expectStopped(r, d + "/out", bad + ":4: RA: b=x is not a number");
  r = runAgil("devices " + casePath("pairx.spice"), d);
  EXPECT_EQ(r.rc, 0);
  EXPECT_EQ(r.out, "device rppd w=1u l=0.9u b=0\ndevice ptap1\n");
}
