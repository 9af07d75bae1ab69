// Placer: columns, rows, grid snapping, mirror symmetry about the cell's
// vertical axis, bbox inside the cell, no overlaps, the tap policy.
#include <gtest/gtest.h>

#include "helpers.h"
#include "placer/placer.h"

using namespace agil;
using namespace agil_test;

namespace {

struct Inputs {
  Netlist n;
  Place p;
  Template t;
  Footprints f;
};

Inputs load(const std::string& spice, const std::string& place, const std::string& fp = casePath("fp.txt")) {
  Inputs in{parseNetlist(spice), parsePlace(place), parseTemplate(casePath("slice.tmpl")), parseFootprints(fp)};
  checkPlace(in.p, in.n, in.t);
  return in;
}

const Inst& inst(const Placed& p, const std::string& name) {
  for (auto& i : p.insts)
    if (i.dev->name == name) return i;
  throw std::runtime_error("no inst " + name);
}

}  // namespace

TEST(Placer, ColumnsRowsAndMirror) {
  Inputs in = load(casePath("pairx.spice"), casePath("pairx.place"));
  Placed p = placeCell(in.n, in.p, in.t, in.f);
  EXPECT_EQ(p.width, 14000);
  EXPECT_EQ(p.height, 21000);
  // rppd bbox x -200..1200: centred on the column centre 3500 -> origin 3000
  EXPECT_EQ(inst(p, "RA").x, 3000);
  EXPECT_EQ(inst(p, "RA").y, 9000);
  EXPECT_FALSE(inst(p, "RA").my);
  EXPECT_EQ(inst(p, "RB").x, 11000);
  EXPECT_TRUE(inst(p, "RB").my);
  EXPECT_EQ(inst(p, "RA").x + inst(p, "RB").x, p.width);  // symmetric about x = 7000
  // ptap1 at col 0.5: bbox centre 390 on x = 7000 -> 6610 (x keeps the 5 nm grid)
  EXPECT_EQ(inst(p, "RT").x, 6610);
  EXPECT_EQ(inst(p, "RT").y, 4500);
  // mirrored terminal boxes of RA and RB are mirror images
  for (auto& t : p.terms)
    if (t.term == "RA.1")
      for (auto& u : p.terms)
        if (u.term == "RB.1") {
          EXPECT_EQ(X0(t.shapes[0].second), p.width - X1(u.shapes[0].second));
          EXPECT_EQ(Y0(t.shapes[0].second), Y0(u.shapes[0].second));
        }
  ASSERT_EQ(p.rails.size(), 3u);
  EXPECT_EQ(p.rails[0].net, "GND");
  EXPECT_EQ(Y0(p.rails[0].box), 21000 - 750);
  EXPECT_EQ(p.rails[2].layer, Layer::Metal3);
}

TEST(Placer, XSnapsToTheManufacturingGridAndStaysSymmetric) {
  // bbox 0..503: RA's origin 3500 - 251 = 3249 -> 3250; RB, mirrored, 10751 -> 10750
  auto d = tempDir();
  auto fp = edited(casePath("fp.txt"), d, 5, "bbox 0 -610 503 1510");
  Inputs in = load(casePath("pairx.spice"), casePath("pairx.place"), fp);
  Placed p = placeCell(in.n, in.p, in.t, in.f);
  EXPECT_EQ(inst(p, "RA").x, 3250);
  EXPECT_EQ(inst(p, "RB").x, 10750);
  EXPECT_EQ(inst(p, "RA").x + inst(p, "RB").x, p.width);
}

TEST(Placer, MirrorGroupMustBeSymmetric) {
  Inputs in = load(casePath("pairx.spice"), casePath("pairx.place"));
  // the placement file's own symmetry (checked before placing)
  auto d = tempDir();
  auto place = edited(casePath("pairx.place"), d, 6, "place RB r 1 dx 300 mirror");
  Place pl = parsePlace(place);
  EXPECT_EQ(errorOf([&] { checkPlace(pl, in.n, in.t); }),
            place + ":8: mirror RA RB: not at mirrored columns/rows (same row, col a + col b = 1, dx opposite, one of them mirror)");
  // the placed geometry itself, checked again by the placer
  EXPECT_EQ(errorOf([&] { placeCell(in.n, pl, in.t, in.f); }),
            place + ":8: mirror RA RB: origins (3000,9000) and (11300,9000) are not symmetric about x = 7000");
}

TEST(Placer, BboxesMustNotOverlap) {
  auto d = tempDir();
  auto place = edited(casePath("obst.place"), d, 5, "place RT r 0 dx 300");
  Inputs in = load(casePath("obst.spice"), place);
  EXPECT_EQ(errorOf([&] { placeCell(in.n, in.p, in.t, in.f); }), place + ":5: RT: bbox overlaps RW");
}

TEST(Placer, BboxMustBeInsideTheCell) {
  auto d = tempDir();
  auto place = edited(casePath("obst.place"), d, 3, "row t y 20500");
  Inputs in = load(casePath("obst.spice"), place);
  EXPECT_EQ(errorOf([&] { placeCell(in.n, in.p, in.t, in.f); }),
            place + ":5: RT: bbox (3080,20470)-(3920,21310) outside the cell 7000x21000");
}

TEST(Placer, OnePtap1PerCell) {
  auto d = tempDir();
  auto spice = edited(casePath("obst.spice"), d, 4, "* no tap");
  auto place = edited(casePath("obst.place"), d, 5, "# no tap");
  Inputs in = load(spice, place);
  EXPECT_EQ(errorOf([&] { placeCell(in.n, in.p, in.t, in.f); }),
            casePath("slice.tmpl") + ":14: tap_policy one_ptap1_per_cell: " + spice + " has 0 ptap1");
}
