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

// ---- common-centroid groups (placement 'group' lines)
namespace {
Inputs loadQuad(const std::string& place, const std::string& tmpl = casePath("slice.tmpl")) {
  Inputs in{parseNetlist(casePath("quad.spice")), parsePlace(place), parseTemplate(tmpl),
            parseFootprints(casePath("fp_npn.txt"))};
  checkPlace(in.p, in.n, in.t);
  return in;
}
}  // namespace

TEST(PlacerGroup, CrossQuadExpandsIntoMirroredPlaces) {
  Inputs in = loadQuad(casePath("quad.place"));
  ASSERT_EQ(in.p.groups.size(), 1u);
  EXPECT_EQ(in.p.groups[0].devs, std::vector<std::string>({"QA", "QB", "QC", "QD"}));
  Placed p = placeCell(in.n, in.p, in.t, in.f);
  // AB on the hi row, BA on the lo row: A = QA (hi, col 1), QD (lo, col 2)
  EXPECT_EQ(inst(p, "QA").y, 12500);
  EXPECT_EQ(inst(p, "QB").y, 12500);
  EXPECT_EQ(inst(p, "QC").y, 4500);
  EXPECT_EQ(inst(p, "QD").y, 4500);
  EXPECT_EQ(inst(p, "QA").x, inst(p, "QC").x);  // one column
  EXPECT_EQ(inst(p, "QB").x, inst(p, "QD").x);
  EXPECT_EQ(inst(p, "QA").x + inst(p, "QB").x, p.width);  // mirror images about the axis
  EXPECT_FALSE(inst(p, "QA").my);
  EXPECT_TRUE(inst(p, "QB").my);  // right of the axis: mirrored
  EXPECT_TRUE(inst(p, "QD").my);
  EXPECT_FALSE(inst(p, "QC").my);
}

TEST(PlacerGroup, BadGroupLinesStopWithFileAndLine) {
  std::string d = tempDir();
  std::string q = casePath("quad.place");
  auto err = [&](const std::string& line) {
    return errorOf([&] { parsePlace(edited(q, d, 6, line)); });
  };
  EXPECT_NE(err("group q AB/BA rows hi cols 1,2 A=QA,QD B=QB,QC").find("quad.place:6: pattern AB/BA has 2 rows, rows names 1"),
            std::string::npos);
  EXPECT_NE(err("group q AB/BA rows hi,lo cols 1 A=QA,QD B=QB,QC").find("quad.place:6: pattern row AB has 2 places, cols names 1"),
            std::string::npos);
  EXPECT_NE(err("group q AB/BA rows hi,lo cols 1,2 A=QA B=QB,QC").find("letter A has 1 devices, fewer than its places"),
            std::string::npos);
  EXPECT_NE(err("group q AB/BA rows hi,lo cols 1,2 A=QA,QD,QX B=QB,QC").find("more than its 2 places"),
            std::string::npos);
  EXPECT_NE(err("group q AB/Bc rows hi,lo cols 1,2 A=QA,QD B=QB,QC").find("letters A-Z"), std::string::npos);
  EXPECT_NE(err("group q AB/BC rows hi,lo cols 1,2 A=QA,QD B=QB,QC").find("letter C of the pattern has no devices"),
            std::string::npos);
  EXPECT_NE(err("group q AB/BA rows hi,lo cols 1,1 A=QA,QD B=QB,QC").find("col 1 given twice"), std::string::npos);
  EXPECT_NE(err("group q AB/BA rows hi,lo cols 1,4 A=QA,QD B=QB,QC").find("col 4 out of range"), std::string::npos);
  EXPECT_NE(err("group q AB/BA rows hi,lo 1,2 A=QA,QD B=QB,QC").find("quad.place:6: expected 'group"),
            std::string::npos);
  // a device both in a group and on a place line
  auto twice = errorOf([&] {
    auto f = edited(q, d, 7, "place QA t 0");
    parsePlace(f);
  });
  EXPECT_NE(twice.find("quad.place:7: device QA placed twice"), std::string::npos) << twice;
  // not one variant: checkPlace names the group's line
  std::string sp = edited(casePath("quad.spice"), d, 7, "QD A B C sub! npn13G2 le=900n we=70n Nx=2 m=1");
  auto variant = errorOf([&] { checkPlace(parsePlace(q), parseNetlist(sp), parseTemplate(casePath("slice.tmpl"))); });
  EXPECT_NE(variant.find("quad.place:6: group q: different variants"), std::string::npos) << variant;
}

TEST(PlacerGroup, CentroidsApartByTheToleranceOrOneNmMore) {
  // pattern AB/AB is not common-centroid: A's centroid lies a column (7000
  // nm) from B's. With centroid_tol 7000 it passes, with 6999 it stops.
  std::string d = tempDir();
  std::string place = edited(casePath("quad.place"), d, 6, "group q AB/AB rows hi,lo cols 1,2 A=QA,QC B=QB,QD");
  auto lines = readAll(casePath("slice.tmpl"));
  for (long tol : {7000L, 6999L}) {
    for (auto& l : lines)
      if (l.rfind("centroid_tol", 0) == 0) l = "centroid_tol " + std::to_string(tol);
    std::string t = d + "/slice.tmpl";
    writeAll(t, lines);
    Inputs in{parseNetlist(casePath("quad.spice")), parsePlace(place), parseTemplate(t),
              parseFootprints(casePath("fp_npn.txt"))};
    std::string e = errorOf([&] { placeCell(in.n, in.p, in.t, in.f); });
    if (tol == 7000) {
      EXPECT_EQ(e, "");
    } else {
      EXPECT_NE(e.find("quad.place:6: group q: centroids of A"), std::string::npos) << e;
      EXPECT_NE(e.find("7000.0 nm apart, more than centroid_tol 6999"), std::string::npos) << e;
    }
  }
}
