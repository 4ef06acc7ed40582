<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <text>
difftap.width(0.15, euclidian).output("difftap.1", "difftap.1 : min. difftap width : 0.15um")
