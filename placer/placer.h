// Places the devices on the slice: columns and rows from the placement
// file, origins snapped to the grid, mirror groups checked for symmetry
// about the cell's vertical axis.
#pragma once
#include <string>
#include <vector>

#include "parsers/common.h"
#include "parsers/footprints.h"
#include "parsers/netlist.h"
#include "parsers/place.h"
#include "parsers/tmpl.h"

namespace agil {

struct Inst {
  const Device* dev;
  const Footprint* fp;
  int x, y;  // origin
  bool my;   // mirrored about its own vertical axis
  Box bbox;
};

// a metal or via box in cell coordinates; net "" blocks every net
struct PlacedShape {
  Layer layer;
  Box box;
  std::string net;
  int inst;           // index into insts, -1 for rails and pins
  std::string term;   // the terminal it belongs to, "" if none
};

struct Terminal {
  int inst;  // -1 for a port pin
  std::string term;
  std::string net;
  std::vector<std::pair<Layer, Box>> shapes;  // one or more boxes (ptap1 has two)
  std::string label() const;  // "Q1.B" or "pin D_P"
  std::string pinName;
};

struct Placed {
  std::string cell;
  int width = 0, height = 0;
  std::vector<Inst> insts;
  std::vector<PlacedShape> shapes;  // device metal and vias, incl. terminal shapes
  std::vector<Terminal> terms;      // device terminals (not sub!) and port pins
  std::vector<PlacedShape> rails;   // GND, VEE, VB
  std::vector<PlacedShape> pins;    // port pin boxes
  // where a block's strap via stacks land on GND and VEE: the middle
  // strap_band of each rail, kept free of the cell's Metal2/Metal3 and vias
  std::vector<PlacedShape> keepouts;
};

Placed placeCell(const Netlist& n, const Place& p, const Template& t, const Footprints& f);
Box transformBox(const Box& b, int x, int y, bool my);

}  // namespace agil
