// Parsers: the good inputs read as expected, and every kind of bad input
// stops with file:line and the right message.
#include <gtest/gtest.h>

#include "helpers.h"
#include "parsers/currents.h"
#include "parsers/footprints.h"
#include "parsers/layoutfile.h"
#include "parsers/netlist.h"
#include "parsers/place.h"
#include "parsers/tmpl.h"

using namespace agil;
using namespace agil_test;

namespace {

// the error of parsing netlist + placement + template together, as `agil layout` does
std::string placeError(const std::string& spice, const std::string& place, const std::string& tmpl) {
  return errorOf([&] {
    Netlist n = parseNetlist(spice);
    Place p = parsePlace(place);
    Template t = parseTemplate(tmpl);
    checkPlace(p, n, t);
  });
}

const std::string kSpice = casePath("pairx.spice");
const std::string kPlace = casePath("pairx.place");
const std::string kTmpl = casePath("slice.tmpl");

}  // namespace

TEST(Numbers, SpiceLengthsToKitStrings) {
  long nm = 0;
  ASSERT_TRUE(spiceToNm("900n", nm));
  EXPECT_EQ(nm, 900);
  ASSERT_TRUE(spiceToNm("0.9u", nm));
  EXPECT_EQ(nm, 900);
  ASSERT_TRUE(spiceToNm("70n", nm));
  EXPECT_EQ(nm, 70);
  ASSERT_TRUE(spiceToNm("1e-6", nm));
  EXPECT_EQ(nm, 1000);
  EXPECT_FALSE(spiceToNm("abc", nm));
  EXPECT_FALSE(spiceToNm("0.5n", nm));  // not a whole nm
  EXPECT_FALSE(spiceToNm("9x", nm));
  EXPECT_FALSE(spiceToNm("nan", nm));
  EXPECT_EQ(nmToMicronString(900), "0.9u");
  EXPECT_EQ(nmToMicronString(70), "0.07u");
  EXPECT_EQ(nmToMicronString(1000), "1u");
  EXPECT_EQ(nmToMicronString(2500), "2.5u");
  EXPECT_EQ(nmToMicronString(1), "0.001u");
}

TEST(Netlist, ReadsTheCaseWithContinuation) {
  Netlist n = parseNetlist(kSpice);
  EXPECT_EQ(n.name, "pairx");
  EXPECT_EQ(n.ports, (std::vector<std::string>{"P", "N", "XP", "XN"}));
  ASSERT_EQ(n.devices.size(), 3u);
  EXPECT_EQ(n.devices[1].name, "RB");
  EXPECT_EQ(n.devices[1].key(), "rppd w=1u l=0.9u b=0");  // params from the '+' line
  EXPECT_EQ(n.devices[1].netOf("1"), "N");
  EXPECT_EQ(n.devices[2].key(), "ptap1");
  EXPECT_EQ(n.devices[2].netOf("1"), "VEE");
}

TEST(Netlist, DeviceLinesOfTheLatch) {
  // the real schematic: distinct variants in order of first use, 900n -> 0.9u
  Netlist n = parseNetlist(rootPath("cells/cml_latch/cml_latch.spice"));
  auto lines = deviceLines(n);
  ASSERT_FALSE(lines.empty());
  for (auto& l : lines) {
    EXPECT_EQ(l.rfind("device ", 0), 0u) << l;
    EXPECT_EQ(l.find("900n"), std::string::npos) << l;
  }
  EXPECT_NE(std::find(lines.begin(), lines.end(), "device npn13G2 Nx=1 le=0.9u we=0.07u"), lines.end());
  EXPECT_NE(std::find(lines.begin(), lines.end(), "device ptap1"), lines.end());
}

TEST(Netlist, UnknownDevice) {
  auto d = tempDir();
  auto f = edited(kSpice, d, 4, "X1 P XN sub! rppd w=1u l=0.9u");
  EXPECT_EQ(errorOf([&] { parseNetlist(f); }), f + ":4: unknown device X1 (only Q, R and C elements)");
}

TEST(Netlist, UnknownModel) {
  auto d = tempDir();
  auto f = edited(kSpice, d, 4, "RA P XN sub! rfoo w=1u l=0.9u");
  EXPECT_EQ(errorOf([&] { parseNetlist(f); }), f + ":4: RA: unknown model rfoo");
}

TEST(Netlist, UnknownKeyword) {
  auto d = tempDir();
  auto f = edited(kSpice, d, 7, ".param x=1");
  EXPECT_EQ(errorOf([&] { parseNetlist(f); }), f + ":7: unknown keyword .param");
}

TEST(Netlist, UnknownParameter) {
  auto d = tempDir();
  auto f = edited(kSpice, d, 4, "RA P XN sub! rppd w=1u l=0.9u q=3");
  EXPECT_EQ(errorOf([&] { parseNetlist(f); }), f + ":4: RA: unknown parameter q for rppd");
}

TEST(Netlist, PortNoDeviceUses) {
  auto d = tempDir();
  auto f = edited(kSpice, d, 3, ".subckt pairx P N XP XN Z");
  EXPECT_EQ(errorOf([&] { parseNetlist(f); }), f + ":3: port Z is not connected to any device");
}

TEST(Netlist, NotANumber) {
  auto d = tempDir();
  auto f = edited(kSpice, d, 4, "RA P XN sub! rppd w=abc l=0.9u b=0 m=1");
  EXPECT_EQ(errorOf([&] { parseNetlist(f); }), f + ":4: RA: w=abc is not a length in whole nm");
}

TEST(Netlist, NumberOutOfRange) {
  auto d = tempDir();
  auto f = edited(kSpice, d, 4, "RA P XN sub! rppd w=0.2u l=0.9u b=0 m=1");
  EXPECT_EQ(errorOf([&] { parseNetlist(f); }), f + ":4: RA: w=0.2u out of range");
  f = edited(kSpice, d, 4, "QA P XN E sub! npn13G2 le=900n we=70n Nx=11 m=1");
  EXPECT_EQ(errorOf([&] { parseNetlist(f); }), f + ":4: QA: Nx=11 out of range 1..10");
  f = edited(kSpice, d, 4, "QA P XN E sub! npn13G2 le=900n we=70n Nx=1 m=2");
  EXPECT_EQ(errorOf([&] { parseNetlist(f); }), f + ":4: QA: m=2 out of range (only m=1; use Nx)");
}

TEST(Netlist, ErrorOnAContinuationLineNamesThatLine) {
  auto d = tempDir();
  auto f = edited(kSpice, d, 6, "+ w=1u l=zz b=0 m=1");
  EXPECT_EQ(errorOf([&] { parseNetlist(f); }), f + ":6: RB: l=zz is not a length in whole nm");
}

TEST(Netlist, TruncatedWithoutEnds) {
  auto d = tempDir();
  auto f = edited(kSpice, d, 0, "", 7);  // .ends cut off
  EXPECT_EQ(errorOf([&] { parseNetlist(f); }), f + ":3: .subckt pairx has no .ends: truncated file?");
}

TEST(Place, ReadsTheCase) {
  Place p = parsePlace(kPlace);
  EXPECT_EQ(p.cell, "pairx");
  EXPECT_EQ(p.columns, 2);
  ASSERT_EQ(p.places.size(), 3u);
  EXPECT_EQ(p.places[2].col2, 1);  // "0.5": half a column
  EXPECT_TRUE(p.places[1].mirror);
  ASSERT_EQ(p.pairs.size(), 2u);
  EXPECT_EQ(p.pins[3].net, "XN");
  EXPECT_EQ(placeError(kSpice, kPlace, kTmpl), "");
}

TEST(Place, UnknownKeyword) {
  auto d = tempDir();
  auto f = edited(kPlace, d, 7, "rotate RT 90");
  EXPECT_EQ(errorOf([&] { parsePlace(f); }), f + ":7: unknown keyword rotate");
  f = edited(kPlace, d, 7, "place RT t 0.5 flip");
  EXPECT_EQ(errorOf([&] { parsePlace(f); }), f + ":7: unknown keyword flip");
}

TEST(Place, PlaceNamesNoDevice) {
  auto d = tempDir();
  auto f = edited(kPlace, d, 7, "place RZ t 0.5");
  EXPECT_EQ(placeError(kSpice, f, kTmpl), f + ":7: place names device RZ that is not in " + kSpice);
}

TEST(Place, DeviceWithoutPlaceLine) {
  auto d = tempDir();
  auto f = edited(kPlace, d, 7, "# RT not placed");
  EXPECT_EQ(placeError(kSpice, f, kTmpl), kSpice + ":7: device RT has no place line in " + f);
}

TEST(Place, PinNamesNoPort) {
  auto d = tempDir();
  auto f = edited(kPlace, d, 14, "pin Q Metal2 9000 15500");
  EXPECT_EQ(placeError(kSpice, f, kTmpl), f + ":14: pin Q: no such port of .subckt pairx");
}

TEST(Place, PortWithoutPin) {
  auto d = tempDir();
  auto f = edited(kPlace, d, 14, "# no pin for XN");
  EXPECT_EQ(placeError(kSpice, f, kTmpl), kSpice + ":3: port XN has no pin line in " + f);
}

TEST(Place, PinOffItsTrack) {
  auto d = tempDir();
  auto f = edited(kPlace, d, 14, "pin XN Metal2 9000 15000");
  EXPECT_EQ(placeError(kSpice, f, kTmpl), f + ":14: pin XN: y 15000 is not one of the template's pin_tracks");
}

TEST(Place, UnmatchedPairNet) {
  auto d = tempDir();
  auto f = edited(kPlace, d, 9, "pair P Z");
  EXPECT_EQ(placeError(kSpice, f, kTmpl), f + ":9: unmatched pair P Z: net Z is not in " + kSpice);
}

TEST(Place, MirrorGroupNotMirrored) {
  auto d = tempDir();
  auto f = edited(kPlace, d, 6, "place RB t 1 mirror");
  EXPECT_EQ(placeError(kSpice, f, kTmpl),
            f + ":8: mirror RA RB: not at mirrored columns/rows (same row, col a + col b = 1, dx opposite, one of them mirror)");
  f = edited(kPlace, d, 6, "place RB r 1");
  EXPECT_NE(placeError(kSpice, f, kTmpl).find(f + ":8: mirror RA RB: not at mirrored"), std::string::npos);
}

TEST(Place, MirrorGroupOfDifferentVariants) {
  auto d = tempDir();
  auto s = edited(kSpice, d, 6, "+ w=1u l=0.5u b=0 m=1");
  EXPECT_EQ(placeError(s, kPlace, kTmpl),
            kPlace + ":8: mirror RA RB: different variants (rppd w=1u l=0.9u b=0 / rppd w=1u l=0.5u b=0)");
}

TEST(Place, NotANumberAndOutOfRange) {
  auto d = tempDir();
  auto f = edited(kPlace, d, 3, "row r y 9k");
  EXPECT_EQ(errorOf([&] { parsePlace(f); }), f + ":3: y 9k is not a number");
  f = edited(kPlace, d, 5, "place RA r 2");
  EXPECT_EQ(errorOf([&] { parsePlace(f); }), f + ":5: col 2 out of range 0..1");
  f = edited(kPlace, d, 5, "place RA r 0.25");
  EXPECT_EQ(errorOf([&] { parsePlace(f); }), f + ":5: col 0.25 is not a number (whole or .5)");
  f = edited(kPlace, d, 3, "row r y 22000");
  EXPECT_EQ(placeError(kSpice, f, kTmpl), f + ":3: row y 22000 outside the slice 0..21000");
}

TEST(Place, TruncatedFile) {
  auto d = tempDir();
  auto f = edited(kPlace, d, 0, "", 2);  // only the comment and the cell line
  EXPECT_EQ(errorOf([&] { parsePlace(f); }), f + ":2: no row lines");
  f = edited(kPlace, d, 0, "", 1);  // only a comment
  EXPECT_EQ(errorOf([&] { parsePlace(f); }), f + ":1: no cell line: empty or truncated file");
}

TEST(Template, ReadsTheRealTemplate) {
  Template t = parseTemplate(rootPath("template/slice.tmpl"));
  EXPECT_EQ(t.grid, 500);
  EXPECT_GT(t.column_pitch, 0);
  EXPECT_EQ(t.rail_layer, Layer::Metal1);
  EXPECT_EQ(t.vb_layer, Layer::Metal3);
  EXPECT_FALSE(t.pin_tracks.empty());
}

TEST(Template, Errors) {
  auto d = tempDir();
  auto f = edited(kTmpl, d, 3, "grid abc");
  EXPECT_EQ(errorOf([&] { parseTemplate(f); }), f + ":3: grid: abc is not a number");
  f = edited(kTmpl, d, 3, "grid 50");
  EXPECT_EQ(errorOf([&] { parseTemplate(f); }), f + ":3: grid: 50 out of range 100..10000");
  f = edited(kTmpl, d, 5, "colour red");
  EXPECT_EQ(errorOf([&] { parseTemplate(f); }), f + ":5: unknown keyword colour");
  f = edited(kTmpl, d, 0, "", 15);  // wire_width_m2/m3 cut off
  EXPECT_EQ(errorOf([&] { parseTemplate(f); }), f + ":15: missing key wire_width_m2 (truncated file?)");
}

TEST(Footprints, ReadsTheCase) {
  Footprints f = parseFootprints(casePath("fp.txt"));
  const Footprint* fp = f.find("ptap1");
  ASSERT_NE(fp, nullptr);
  EXPECT_EQ(fp->terms.size(), 2u);  // two boxes of terminal 1
  EXPECT_NE(f.find("rppd l=0.9u w=1u b=0"), nullptr);  // params in any order
  EXPECT_EQ(f.find("rppd w=2u l=0.9u b=0"), nullptr);
}

TEST(Footprints, Errors) {
  auto d = tempDir();
  const std::string src = casePath("fp.txt");
  auto f = edited(src, d, 6, "polygon Metal1 0 0 1 1");
  EXPECT_EQ(errorOf([&] { parseFootprints(f); }), f + ":6: unknown keyword polygon");
  f = edited(src, d, 6, "term 1 Metal9 20 -430 980 -130");
  EXPECT_EQ(errorOf([&] { parseFootprints(f); }), f + ":6: unknown layer Metal9");
  f = edited(src, d, 6, "term 1 Metal1 20 -430 x -130");
  EXPECT_EQ(errorOf([&] { parseFootprints(f); }), f + ":6: term: x is not a number");
  f = edited(src, d, 0, "", 7);  // the first footprint's end cut off
  EXPECT_EQ(errorOf([&] { parseFootprints(f); }), f + ":4: footprint rppd b=0 l=0.9u w=1u has no end: truncated file?");
}

TEST(LayoutFile, Errors) {
  auto d = tempDir();
  std::string f = d + "/layout.txt";
  writeAll(f, {"cell c 1000 1000", "route A Metal2 0 0 500 0", "wire A Metal2 0 0 1 1"});
  EXPECT_EQ(errorOf([&] { parseLayoutFile(f); }), f + ":3: unknown keyword wire");
  writeAll(f, {"cell c 1000 1000", "route A Metal2 0 0 5x0 0"});
  EXPECT_EQ(errorOf([&] { parseLayoutFile(f); }), f + ":2: route: expected a number at field 6");
  writeAll(f, {"cell c 1000 1000", "route A Metal2 0 0 500 500"});
  EXPECT_EQ(errorOf([&] { parseLayoutFile(f); }), f + ":2: route segment is not axis-parallel");
}

TEST(Currents, ReadsTheCase) {
  Currents c = parseCurrents(casePath("pairx.currents"));
  EXPECT_EQ(c.cell, "pairx");
  EXPECT_EQ(c.states, 2);
  EXPECT_DOUBLE_EQ(c.term.at("RA.1")[0], 1.0e-3);
  EXPECT_DOUBLE_EQ(c.term.at("RA.2")[0], -1.0e-3);
  EXPECT_DOUBLE_EQ(c.port.at("XP")[1], -1.0e-3);
}

TEST(Currents, Errors) {
  auto d = tempDir();
  const std::string src = casePath("pairx.currents");
  auto n = static_cast<int>(readAll(src).size());
  auto f = edited(src, d, 10, "i 1 RA 1 1.0e-03x");
  EXPECT_EQ(errorOf([&] { parseCurrents(f); }), f + ":10: 1.0e-03x is not a current");
  f = edited(src, d, 10, "i 3 RA 1 1.0e-03");
  EXPECT_EQ(errorOf([&] { parseCurrents(f); }), f + ":10: state 3 is not 1..2");
  f = edited(src, d, 10, "current 1 RA 1 1.0e-03");
  EXPECT_EQ(errorOf([&] { parseCurrents(f); }),
            f + ":10: expected cell, netlist, points, logic, states, state, i, port, max, maxport or end, got 'current 1 RA 1 1.0e-03'");
  f = edited(src, d, 11, "i 1 RA 1 1.0e-03");  // RA.1 twice in state 1 (RA.2 gone)
  EXPECT_EQ(errorOf([&] { parseCurrents(f); }), f + ":11: RA.1 given twice in state 1");
  f = edited(src, d, 0, "", n - 1);  // no end line
  EXPECT_EQ(errorOf([&] { parseCurrents(f); }), f + ":" + std::to_string(n - 1) + ": no 'end' line (truncated file?)");
  f = edited(src, d, 30, "max RA 1 0.9e-03");  // not the largest of 1.0 and 0.2 mA
  EXPECT_EQ(errorOf([&] { parseCurrents(f); }), f + ":30: terminal RA.1: max is not the largest |current| of its states");
  f = edited(src, d, 10, "# RA.1 of state 1 left out");
  EXPECT_EQ(errorOf([&] { parseCurrents(f); }), f + ":" + std::to_string(n) + ": terminal RA.1: no value in state 1");
}

// pairx.currents lists one point and two logic states: its two states are
// every pair of them. A file without one of the pairs is refused, naming it,
// also when its states line and values agree with what it holds.
std::string withoutState2(const std::string& dir) {
  std::vector<std::string> kept;
  for (auto& l : readAll(casePath("pairx.currents"))) {
    if (l.rfind("state 2 ", 0) == 0 || l.rfind("i 2 ", 0) == 0 || l.rfind("port 2 ", 0) == 0) continue;
    kept.push_back(l == "states 2" ? "states 1" : l);
  }
  std::string f = dir + "/one.currents";
  writeAll(f, kept);
  return f;
}

TEST(Currents, ListsAndStatesRead) {
  Currents c = parseCurrents(casePath("pairx.currents"));
  EXPECT_EQ(c.points, std::vector<std::string>({"test"}));
  EXPECT_EQ(c.logic, std::vector<std::string>({"s1", "s2"}));
}

TEST(Currents, MissingStateIsNamed) {
  auto d = tempDir();
  const std::string src = casePath("pairx.currents");
  auto f = withoutState2(d);  // the last state gone, max lines still those of both
  auto e = errorOf([&] { parseCurrents(f); });
  EXPECT_EQ(e, f + ":7: 1 of 1 points x 2 logic states missing: test s2");
  f = edited(src, d, 9, "# state 2 left out");  // its values still there
  EXPECT_EQ(errorOf([&] { parseCurrents(f); }), f + ":7: 1 of 1 points x 2 logic states missing: test s2");
  f = edited(src, d, 6, "logic s1 s2 s3");  // a third logic state listed and not held
  EXPECT_EQ(errorOf([&] { parseCurrents(f); }), f + ":7: 1 of 1 points x 3 logic states missing: test s3");
  f = edited(src, d, 5, "points test other");  // a second point listed and not held
  EXPECT_EQ(errorOf([&] { parseCurrents(f); }),
            f + ":7: 2 of 2 points x 2 logic states missing: other s1, other s2");
}

TEST(Currents, StateLinesAgainstTheLists) {
  auto d = tempDir();
  const std::string src = casePath("pairx.currents");
  auto f = edited(src, d, 9, "state 2 test s1");
  EXPECT_EQ(errorOf([&] { parseCurrents(f); }), f + ":9: state 2: test s1 given twice");
  f = edited(src, d, 9, "state 2 other s2");
  EXPECT_EQ(errorOf([&] { parseCurrents(f); }), f + ":9: state 2: other is not on the 'points' line");
  f = edited(src, d, 9, "state 2 test s3");
  EXPECT_EQ(errorOf([&] { parseCurrents(f); }), f + ":9: state 2: s3 is not on the 'logic' line");
  f = edited(src, d, 6, "logic s1 s2 s1");
  EXPECT_EQ(errorOf([&] { parseCurrents(f); }), f + ":6: logic: s1 listed twice");
  f = edited(src, d, 5, "# no points line");
  EXPECT_EQ(errorOf([&] { parseCurrents(f); }), f + ":8: a state line before the 'points' and 'logic' lines");
  auto lines = readAll(src);
  lines.insert(lines.begin() + 6, "points test");
  f = d + "/twice.currents";
  writeAll(f, lines);
  EXPECT_EQ(errorOf([&] { parseCurrents(f); }), f + ":7: a second 'points' line");
}

TEST(Place, WideLines) {
  std::string d = tempDir();
  auto w = parsePlace(edited(kPlace, d, 9, "wide P 2 4"));
  ASSERT_EQ(w.wides.size(), 1u);
  EXPECT_EQ(w.wides[0].net, "P");
  EXPECT_EQ(w.wides[0].tracks, 2);
  EXPECT_EQ(w.wides[0].cuts, 4);
  EXPECT_NE(errorOf([&] { parsePlace(edited(kPlace, d, 9, "wide P 2 5")); }).find("pairx.place:9: cuts 5 out of range 1..4"),
            std::string::npos);
  EXPECT_NE(errorOf([&] { parsePlace(edited(kPlace, d, 9, "wide P 0 4")); }).find("pairx.place:9: tracks 0 out of range"),
            std::string::npos);
  EXPECT_NE(errorOf([&] { parsePlace(edited(kPlace, d, 9, "wide P 2")); }).find("pairx.place:9: expected 'wide"),
            std::string::npos);
  auto bad = errorOf([&] {
    checkPlace(parsePlace(edited(kPlace, d, 9, "wide Z 2 4")), parseNetlist(kSpice), parseTemplate(casePath("slice.tmpl")));
  });
  EXPECT_NE(bad.find("pairx.place:9: wide Z: no such net"), std::string::npos) << bad;
}
