# Chain track deck batch
#
# Runs macros/qa/chain_track.drc on each layout listed in $inputs, one path a
# line, in this one KLayout process. Before each run it prints
# "chain_track batch: PATH"; a run that stops prints "chain_track: error:
# MESSAGE". Run by tests/test_chain_track.py.

deck = File.expand_path("../macros/qa/chain_track.drc", __dir__)
listing = $inputs or raise "chain_track batch: give -rd inputs=LIST"
File.read(listing).split("\n").reject(&:empty?).each do |path|
  puts "chain_track batch: #{path}"
  $input = path
  $report = nil
  begin
    # Load wrapped, so the deck's constants start afresh on each run
    load(deck, true)
  rescue StandardError => error
    puts "chain_track: error: #{error.message}"
  end
end
