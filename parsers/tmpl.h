// The slice template (template/slice.tmpl): "key value" lines.
#pragma once
#include <string>
#include <vector>

#include "parsers/common.h"

namespace agil {

struct Template {
  std::string file;
  long grid = 0, slice_height = 0, column_pitch = 0;
  Layer rail_layer = Layer::Metal1;
  long rail_width = 0;
  Layer vb_layer = Layer::Metal3;
  long vb_y = 0, vb_width = 0;
  Layer pin_layer = Layer::Metal2;
  std::vector<long> pin_tracks;
  std::string site;  // the LEF row site name (optional here: agil does not use it)
  std::string tap_policy;
  int tapLine = 0;
  long wire_width[3] = {0, 0, 0};  // Metal1..Metal3
  long em_margin_pct = 0;          // wires and vias are sized for this % of the operating-point current
  long centroid_tol = 0;           // nm: a common-centroid group's letters may have centroids this far apart
  long strap_band = 0;             // nm: the middle of GND and VEE a block's strap via stacks land on
};

Template parseTemplate(const std::string& file);

}  // namespace agil
