# Routed sequencer as doc/dashu_sequencer_layout.png (openroad, offscreen GUI)
read_db build/flow/results/ihp-sg13g2/dashu_sequencer/base/6_final.odb

proc draw {} {
  gui::fit
  gui::set_display_controls "Nets/Power" visible false
  gui::set_display_controls "Nets/Ground" visible false
  gui::set_display_controls "Misc/Scale bar" visible true
  save_image -resolution 0.25 doc/dashu_sequencer_layout.png
}

gui::show draw false
