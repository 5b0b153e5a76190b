puts "layout stub: writes nothing"
