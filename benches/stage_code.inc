* Stage code sources
*
* Drives the select lines of the sense array from the parameter code, 0 to
* 12. Stage n is on when code is n or more, so SEL<n> sits at VDD and
* SELN<n> at VSS. Set .param code and .param vdd before the include, and
* change the code with alterparam code = N and reset.
*
*   Node              Level when stage n is on   Level when it is off
*   sel1 .. sel12     VDD                        VSS
*   seln1 .. seln12   VSS                        VDD

Vsel1 sel1 0 {code >= 1 ? vdd : 0}
Vseln1 seln1 0 {code >= 1 ? 0 : vdd}
Vsel2 sel2 0 {code >= 2 ? vdd : 0}
Vseln2 seln2 0 {code >= 2 ? 0 : vdd}
Vsel3 sel3 0 {code >= 3 ? vdd : 0}
Vseln3 seln3 0 {code >= 3 ? 0 : vdd}
Vsel4 sel4 0 {code >= 4 ? vdd : 0}
Vseln4 seln4 0 {code >= 4 ? 0 : vdd}
Vsel5 sel5 0 {code >= 5 ? vdd : 0}
Vseln5 seln5 0 {code >= 5 ? 0 : vdd}
Vsel6 sel6 0 {code >= 6 ? vdd : 0}
Vseln6 seln6 0 {code >= 6 ? 0 : vdd}
Vsel7 sel7 0 {code >= 7 ? vdd : 0}
Vseln7 seln7 0 {code >= 7 ? 0 : vdd}
Vsel8 sel8 0 {code >= 8 ? vdd : 0}
Vseln8 seln8 0 {code >= 8 ? 0 : vdd}
Vsel9 sel9 0 {code >= 9 ? vdd : 0}
Vseln9 seln9 0 {code >= 9 ? 0 : vdd}
Vsel10 sel10 0 {code >= 10 ? vdd : 0}
Vseln10 seln10 0 {code >= 10 ? 0 : vdd}
Vsel11 sel11 0 {code >= 11 ? vdd : 0}
Vseln11 seln11 0 {code >= 11 ? 0 : vdd}
Vsel12 sel12 0 {code >= 12 ? vdd : 0}
Vseln12 seln12 0 {code >= 12 ? 0 : vdd}
