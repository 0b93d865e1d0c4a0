* junction_bench.sp : block bench deck for the junction monitor tests
vsupply supply 0 3
vmeter  supply vcell 0
xcell   vcell 0 drive sense tank cliresa
.end
