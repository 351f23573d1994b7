puts "this file ends without tcltest's totals"
