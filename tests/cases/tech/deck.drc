poly.width(0.15, euclidian).output("poly.1a", "poly.1a : min. poly width : 0.15um")
# poly.space(0.99, euclidian).output("poly.2", "poly.2 : min. poly spacing : 0.99um")
poly.space(0.21, euclidian).output("poly.2", "poly.2 : min. poly spacing : 0.21um")
if SRAM_EXCLUDE
  nsdm.space(0.38, euclidian).output("nsdm.1", "nsdm.1 : min. nsdm spacing in periphery : 0.38um")
else
  nsdm.space(0.38, euclidian).output("nsdm.1", "nsdm.1 : min. nsdm spacing in periphery : 0.38um")
end
li.with_area(nil, 0.0561).output("li.6", "li.6 : min. li area : 0.0561um²")
licon.non_rectangles.output("licon.1", "licon.1 : licon should be rectangle")
m1.width(0.1404, euclidian).output('m1.1', 'm1.1 : min. m1 width : 0.1404um')
