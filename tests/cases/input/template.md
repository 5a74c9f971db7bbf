# Parameters

@TABLES@
